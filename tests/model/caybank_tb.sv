`timescale 1ns/1ps

module caybank_tb;

    localparam int WORDS = 32;
    localparam real PERIOD_NS = 10.0;
    localparam real WAKE_SETUP_NS = 2.5;
    localparam int SHOWN_FAILURES = 20;
    localparam int RANDOM_OPERATIONS = 4000;
    localparam int SLEEP_CYCLES = 20;
    localparam int SHORT_SLEEP_CYCLES = 4;

    `include "pins.svh"

    real t_ready_ns;
    real t_ce_ns;
    integer seed = 1;
    integer failures = 0;

    // reference
    logic [7:0] reference [0:WORDS-1];
    logic [7:0] held = 8'h00;

    // An access presented with blocked set comes at an edge where the macro must do nothing (in sleep or
    // before READY + t_ce).
    logic blocked = 1'b0;

    // access registered at the last rising edge
    logic edge_ce = 1'b0;
    logic edge_we = 1'b0;
    logic edge_blocked = 1'b0;
    logic [4:0] edge_addr = '0;
    logic [7:0] edge_din = '0;
    logic in_read = 1'b0;

    `include "clock.svh"

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    function automatic string access_name(input logic enable, input logic write, input logic forced);
        if (!enable)
            return "idle";
        if (forced)
            return write ? "blocked write" : "blocked read";
        return write ? "write" : "read";
    endfunction

    // DOUT just before each rising edge, after the access of the edge before
    always @(posedge clk) begin
        if (edge_ce && !edge_blocked) begin
            if (edge_we)
                reference[edge_addr] = edge_din;
            else
                held = reference[edge_addr];
        end
        // a wrong DOUT is counted once, then followed
        if (dout !== held) begin
            fail($sformatf("DOUT 0x%h, expected 0x%h after the %s of word %0d", dout, held,
                           access_name(edge_ce, edge_we, edge_blocked), edge_addr));
            held = dout;
        end

        edge_ce = ce;
        edge_we = we;
        edge_blocked = blocked;
        edge_addr = addr;
        edge_din = din;
        in_read = 1'b0;
    end

    // DOUT moves only in the low phase of a read
    always @(negedge clk)
        in_read = edge_ce && !edge_we && !edge_blocked;

    always @(dout)
        if ($realtime > 0.0 && !in_read)
            fail($sformatf("DOUT moved to 0x%h outside a read (after the %s of word %0d)", dout,
                           access_name(edge_ce, edge_we, edge_blocked), edge_addr));

    // pins change at the falling edge before the rising edge that registers them
    task automatic present(input logic enable, input logic write, input logic [4:0] word, input logic [7:0] data,
                           input logic forced);
        @(negedge clk);
        ce = enable;
        we = write;
        addr = word;
        din = data;
        blocked = forced;
    endtask

    task automatic write_word(input logic [4:0] word, input logic [7:0] data);
        present(1'b1, 1'b1, word, data, 1'b0);
    endtask

    task automatic read_word(input logic [4:0] word);
        logic [7:0] noise;
        noise = $random(seed);
        present(1'b1, 1'b0, word, noise, 1'b0);
    endtask

    task automatic idle;
        logic [13:0] noise;
        noise = $random(seed);
        present(1'b0, noise[13], noise[12:8], noise[7:0], 1'b0);
    endtask

    task automatic read_all;
        for (int w = 0; w < WORDS; w++)
            read_word(w);
    endtask

    // patterns
    function automatic logic [7:0] checkerboard(input int word);
        // bit b of word w sits in row w >> 1 and column 2b + w[0], so all bits of a word share one parity
        return ((word >> 1) + (word & 1)) % 2 ? 8'hff : 8'h00;
    endfunction

    function automatic logic [7:0] walking_one(input int word);
        // shifted by w / 8 so that words differing only in ADDR[4:3] hold different data
        return 8'h01 << ((word + word / 8) % 8);
    endfunction

    // March C- with word-wide data
    task automatic march_c_minus(input logic [7:0] background);
        for (int w = 0; w < WORDS; w++)
            write_word(w, background);
        for (int w = 0; w < WORDS; w++) begin
            read_word(w);
            write_word(w, ~background);
        end
        for (int w = 0; w < WORDS; w++) begin
            read_word(w);
            write_word(w, background);
        end
        for (int w = WORDS - 1; w >= 0; w--) begin
            read_word(w);
            write_word(w, ~background);
        end
        for (int w = WORDS - 1; w >= 0; w--) begin
            read_word(w);
            write_word(w, background);
        end
        read_all();
    endtask

    // sleep
    task automatic drive_sleep(input realtime rise_ns, input realtime fall_ns);
        #(rise_ns - $realtime);
        sleep = 1'b1;
        #(fall_ns - $realtime);
        sleep = 1'b0;
    endtask

    // CE is high between the edges of a sleep and low at each edge, as the entry window asks
    task automatic asleep_cycle;
        logic [13:0] noise;
        noise = $random(seed);
        present(1'b1, noise[13], noise[12:8], noise[7:0], 1'b1);
        #(PERIOD_NS / 2 - 1.0);
        ce = 1'b0;
    endtask

    // SLEEP rises entry_ns after an edge that registers CE low and falls interval_ns before the edge
    // `cycles` periods later, which the caller presents
    task automatic sleep_through(input real entry_ns, input int cycles, input real interval_ns);
        realtime entry_edge_ns;
        idle();
        entry_edge_ns = $realtime + PERIOD_NS / 2;
        fork
            drive_sleep(entry_edge_ns + entry_ns, entry_edge_ns + cycles * PERIOD_NS - interval_ns);
        join_none
        repeat (cycles - 1)
            asleep_cycle();
    endtask

    initial begin
        real early_intervals [0:3];
        logic [3:0] choice;
        logic [7:0] data;

        if (!$value$plusargs("t_ready_ns=%f", t_ready_ns))
            $fatal(1, "caybank_tb: plusarg +t_ready_ns is missing");
        if (!$value$plusargs("t_ce_ns=%f", t_ce_ns))
            $fatal(1, "caybank_tb: plusarg +t_ce_ns is missing");

        // power-up
        repeat (3)
            idle();

        // checkerboard, inverse and walking one
        for (int w = 0; w < WORDS; w++)
            write_word(w, checkerboard(w));
        read_all();
        for (int w = 0; w < WORDS; w++)
            write_word(w, ~checkerboard(w));
        read_all();
        for (int w = 0; w < WORDS; w++)
            write_word(w, walking_one(w));
        read_all();

        // March C-
        march_c_minus(8'h00);
        march_c_minus(8'hff);

        // random accesses
        repeat (RANDOM_OPERATIONS) begin
            choice = $random(seed);
            data = $random(seed);
            if (choice < 2)
                idle();
            else if (choice[0])
                write_word($random(seed), data);
            else
                read_word($random(seed));
        end

        // sleep entered early and late in a CE-low cycle
        read_word(7);
        sleep_through(0.1, SLEEP_CYCLES, 6.0);
        repeat (2)
            idle();
        read_all();
        read_word(12);
        sleep_through(PERIOD_NS - 0.1, SLEEP_CYCLES, 6.0);
        repeat (2)
            idle();
        read_all();

        // accesses at edges before READY + t_ce do nothing
        early_intervals[0] = 0.1 * t_ready_ns;
        early_intervals[1] = 0.9 * t_ready_ns;
        early_intervals[2] = t_ready_ns + 0.5 * t_ce_ns;
        early_intervals[3] = t_ready_ns + 0.95 * t_ce_ns;
        write_word(20, 8'h5a);
        write_word(21, 8'ha5);
        foreach (early_intervals[i]) begin
            read_word(20);
            sleep_through(0.1, SHORT_SLEEP_CYCLES, early_intervals[i]);
            present(1'b1, 1'b1, 24 + i, ~reference[24 + i], 1'b1);
            idle();
            sleep_through(0.1, SHORT_SLEEP_CYCLES, early_intervals[i]);
            present(1'b1, 1'b0, 21, 8'h00, 1'b1);
            idle();
        end
        read_all();

        // first write and read at t_wake_setup
        read_word(20);
        sleep_through(0.1, SHORT_SLEEP_CYCLES, WAKE_SETUP_NS);
        write_word(22, 8'h3c);
        read_word(22);
        sleep_through(0.1, SHORT_SLEEP_CYCLES, WAKE_SETUP_NS);
        read_word(21);
        idle();
        read_all();

        repeat (2)
            idle();
        @(posedge clk);
        #1.0;
        if (failures > SHOWN_FAILURES)
            $display("%0d more failures not shown", failures - SHOWN_FAILURES);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
