`timescale 1ns/1ps

// the access bench's read on the model: words 30 and 31 hold 0xaa and 0x55, DOUT starts at 0, and
// the reads of 31 and then 30 are the timed ones
module access_tb;
  localparam real PERIOD_NS = 10.0;
  localparam real START_NS = 3.0;

  logic clk = 0, ce = 0, we = 0, sleep = 0;
  logic [4:0] addr = 0;
  logic [7:0] din = 0;
  wire [7:0] dout;

  caybank macro (.clk, .ce, .we, .addr, .din, .sleep, .dout);

  task automatic cycle(input logic enable, input logic write, input logic [4:0] word, input logic [7:0] data);
    // inputs change at the falling edge before the rising edge that registers them
    ce = enable;
    we = write;
    addr = word;
    din = data;
    #(PERIOD_NS / 2) clk = 1;
    #(PERIOD_NS / 2) clk = 0;
  endtask

  initial begin
    #(START_NS - PERIOD_NS / 2);

    // preload
    cycle(1, 1, 30, 8'haa);
    cycle(1, 1, 31, 8'h55);
    cycle(0, 0, 0, 0);

    // idle, read 30 (complement first), then the timed reads of 31 and 30
    $display("timed reads follow");
    cycle(0, 0, 0, 0);
    cycle(1, 0, 30, 0);
    cycle(1, 0, 31, 0);
    cycle(1, 0, 30, 0);
    cycle(0, 0, 0, 0);
    $display("dout = 0x%h", dout);
    $finish;
  end
endmodule
