`timescale 1ns/1ps

// the access bench's read on the model: words 30 and 31 hold 0xaa and 0x55, DOUT starts at 0, and
// the reads of 31 and then 30 are the timed ones
module access_tb;
    localparam real PERIOD_NS = 10.0;

    `include "pins.svh"

    // figures of the timed reads, the second and third read of the run, taken as each read ends
    real access_ns = 0.0;
    real split_at_sae_mv = 1.0e9;
    integer wrong_bits = 0;
    integer reads = 0;

    always @(dut.read_done) begin
        reads = reads + 1;
        if (reads > 1) begin
            if (dut.access_ns > access_ns)
                access_ns = dut.access_ns;
            if (dut.split_at_sae_mv < split_at_sae_mv)
                split_at_sae_mv = dut.split_at_sae_mv;
            wrong_bits = wrong_bits + dut.wrong_bits;
        end
    end

    task automatic cycle(input logic enable, input logic write, input logic [4:0] word, input logic [7:0] data);
        // inputs change at the falling edge before the rising edge that registers them
        ce = enable;
        we = write;
        addr = word;
        din = data;
        #(PERIOD_NS / 2) clk = 1;
        #(PERIOD_NS / 2) clk = 0;
    endtask

    // the first rising edge comes at 5 ns, after the model's power-up release
    initial begin
        // preload
        cycle(1, 1, 30, 8'haa);
        cycle(1, 1, 31, 8'h55);
        cycle(0, 0, 0, 0);

        // idle, read 30 (complement first), then the timed reads of 31 and 30
        cycle(0, 0, 0, 0);
        cycle(1, 0, 30, 0);
        cycle(1, 0, 31, 0);
        cycle(1, 0, 30, 0);

        // idle cycles, so a read whose DOUT lands a period late still ends
        repeat (3)
            cycle(0, 0, 0, 0);

        if (reads != 3)
            $fatal(1, "access_tb: %0d reads ended, 3 expected", reads);
        if (dout !== 8'haa)
            $display("dout ended at 0x%h, 0xaa expected", dout);
        $display("split_at_sae_mv = %0.2f", split_at_sae_mv);
        $display("wrong_bits = %0d", wrong_bits + (dout !== 8'haa));
        $display("access_ns = %0.4f", access_ns);
        $finish;
    end
endmodule
