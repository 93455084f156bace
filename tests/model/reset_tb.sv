`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real WAKE_SETUP_NS = 2.5;
    localparam int SLEEP_CYCLES = 3;

    // Both macros share CLK and the inputs. "awake" powers up with SLEEP low and "asleep" with SLEEP high,
    // released later. Rising edges come at 10k + 2.5 ns, so a release on a multiple of 10 ns leaves exactly
    // t_wake_setup to the next edge.
    logic clk = 1'b0;
    logic ce = 1'b1;
    logic we = 1'b1;
    logic [4:0] addr = 5'd5;
    logic [7:0] din = 8'h3c;
    logic sleep_awake = 1'b0;
    logic sleep_asleep = 1'b1;
    wire [7:0] dout_awake;
    wire [7:0] dout_asleep;

    caybank awake (.clk, .ce, .we, .addr, .din, .sleep(sleep_awake), .dout(dout_awake));
    caybank asleep (.clk, .ce, .we, .addr, .din, .sleep(sleep_asleep), .dout(dout_asleep));

    integer unknowns = 0;

    initial begin
        #WAKE_SETUP_NS;
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    task automatic flag(input string name, input string signal, input string moment);
        unknowns = unknowns + 1;
        $display("unknown: %s %s at %0.3f ns, %s", name, signal, $realtime, moment);
    endtask

    task automatic inspect(input string name, input string moment, input logic [7:0] dout, input logic ce_q,
                           input logic we_q, input logic [4:0] addr_q, input logic [7:0] din_q, input logic ready);
        if ($isunknown(dout))
            flag(name, "dout", moment);
        if ($isunknown(ce_q))
            flag(name, "ce_q", moment);
        if ($isunknown(we_q))
            flag(name, "we_q", moment);
        if ($isunknown(addr_q))
            flag(name, "addr_q", moment);
        if ($isunknown(din_q))
            flag(name, "din_q", moment);
        if ($isunknown(ready))
            flag(name, "ready", moment);
    endtask

    task automatic inspect_awake(input string moment);
        inspect("awake", moment, dout_awake, awake.ce_q, awake.we_q, awake.addr_q, awake.din_q, awake.ready);
    endtask

    task automatic inspect_asleep(input string moment);
        inspect("asleep", moment, dout_asleep, asleep.ce_q, asleep.we_q, asleep.addr_q, asleep.din_q, asleep.ready);
    endtask

    // The first edge after a release writes a word and the next edge reads it back, since the array powers up
    // unknown. Each macro is inspected just after the first edge, before the next edge and after the read.
    task automatic first_accesses(input string moment, input logic [4:0] word, input bit check_awake,
                                  input bit check_asleep);
        @(posedge clk);
        #0.1;
        if (check_awake)
            inspect_awake({moment, ", just after the first edge"});
        if (check_asleep)
            inspect_asleep({moment, ", just after the first edge"});

        @(negedge clk);
        ce = 1'b1;
        we = 1'b0;
        addr = word;
        din = ~din;
        #(PERIOD_NS / 2 - 0.1);
        if (check_awake)
            inspect_awake({moment, ", after the write"});
        if (check_asleep)
            inspect_asleep({moment, ", after the write"});

        @(negedge clk);
        ce = 1'b0;
        #(PERIOD_NS / 2 - 0.1);
        if (check_awake)
            inspect_awake({moment, ", after the read"});
        if (check_asleep)
            inspect_asleep({moment, ", after the read"});
    endtask

    // present the write at the falling edge before the release's first edge
    task automatic present_write(input logic [4:0] word, input logic [7:0] data);
        @(negedge clk);
        ce = 1'b1;
        we = 1'b1;
        addr = word;
        din = data;
    endtask

    initial begin
        realtime release_ns;

        // power-up with SLEEP low, first edge at t_wake_setup
        first_accesses("power-up with SLEEP low", 5, 1'b1, 1'b0);

        // power-up with SLEEP high, released on the next multiple of the period
        present_write(9, 8'ha5);
        release_ns = $realtime + PERIOD_NS / 2 - WAKE_SETUP_NS;
        #(release_ns - $realtime);
        sleep_asleep = 1'b0;
        first_accesses("power-up with SLEEP high, then released", 9, 1'b0, 1'b1);

        // three sleep and wake cycles of both macros
        for (int cycle = 0; cycle < 3; cycle++) begin
            @(negedge clk);
            ce = 1'b0;
            @(posedge clk);
            #1.0;
            sleep_awake = 1'b1;
            sleep_asleep = 1'b1;
            repeat (SLEEP_CYCLES)
                @(posedge clk);
            present_write(12 + cycle, 8'h81 + cycle);
            release_ns = $realtime + PERIOD_NS / 2 - WAKE_SETUP_NS;
            #(release_ns - $realtime);
            sleep_awake = 1'b0;
            sleep_asleep = 1'b0;
            first_accesses($sformatf("wake-up %0d", cycle + 1), 12 + cycle, 1'b1, 1'b1);
        end

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
