`timescale 1ns/1ps

module march_record;

    localparam int WORDS = 32;
    localparam real PERIOD_NS = 10.0;
    localparam int OPERATIONS = 10000;

    `include "pins.svh"

    integer seed;
    integer operations = 0;
    integer bit_errors = 0;
    integer unknown_bits = 0;
    real largest_access_ns = 0.0;
    real smallest_split_mv = 1.0e9;
    logic [7:0] reference [0:WORDS-1];

    // access registered at the last rising edge
    logic edge_ce = 1'b0;
    logic edge_we = 1'b0;
    logic [4:0] edge_addr = '0;
    logic [7:0] edge_din = '0;

    `include "clock.svh"

    // read data just before the next rising edge
    always @(posedge clk) begin
        if (edge_ce && edge_we)
            reference[edge_addr] = edge_din;
        if (edge_ce && !edge_we)
            for (int b = 0; b < 8; b++)
                if ($isunknown(dout[b]))
                    unknown_bits = unknown_bits + 1;
                else if (dout[b] !== reference[edge_addr][b])
                    bit_errors = bit_errors + 1;

        edge_ce = ce;
        edge_we = we;
        edge_addr = addr;
        edge_din = din;
    end

    always @(dut.read_done) begin
        if (dut.access_ns > largest_access_ns)
            largest_access_ns = dut.access_ns;
        if (dut.split_at_sae_mv < smallest_split_mv)
            smallest_split_mv = dut.split_at_sae_mv;
    end

    task automatic present(input logic write, input logic [4:0] word, input logic [7:0] data);
        @(negedge clk);
        ce = 1'b1;
        we = write;
        addr = word;
        din = data;
        operations = operations + 1;
    endtask

    // March C-, background 0x00
    task automatic march_c_minus;
        for (int w = 0; w < WORDS; w++)
            present(1'b1, w, 8'h00);
        for (int w = 0; w < WORDS; w++) begin
            present(1'b0, w, 8'h00);
            present(1'b1, w, 8'hff);
        end
        for (int w = 0; w < WORDS; w++) begin
            present(1'b0, w, 8'hff);
            present(1'b1, w, 8'h00);
        end
        for (int w = WORDS - 1; w >= 0; w--) begin
            present(1'b0, w, 8'h00);
            present(1'b1, w, 8'hff);
        end
        for (int w = WORDS - 1; w >= 0; w--) begin
            present(1'b0, w, 8'hff);
            present(1'b1, w, 8'h00);
        end
        for (int w = 0; w < WORDS; w++)
            present(1'b0, w, 8'h00);
    endtask

    initial begin
        logic [13:0] choice;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;

        march_c_minus();
        while (operations < OPERATIONS) begin
            choice = $random(seed);
            present(choice[13], choice[12:8], choice[7:0]);
        end

        // the last access is judged at the second edge after it
        @(negedge clk);
        ce = 1'b0;
        repeat (2)
            @(posedge clk);
        #1.0;
        $display("operations = %0d", operations);
        $display("bit_errors = %0d", bit_errors);
        $display("unknown_bits = %0d", unknown_bits);
        $display("largest_access_ns = %0.4f", largest_access_ns);
        $display("smallest_split_at_sae_mv = %0.2f", smallest_split_mv);
        $finish;
    end

endmodule
