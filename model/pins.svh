    // the macro's pins, driven by the bench, and the model
    logic clk = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] din = '0;
    logic sleep = 1'b0;
    wire [7:0] dout;

    caybank dut (.clk, .ce, .we, .addr, .din, .sleep, .dout);
