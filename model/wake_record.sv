`timescale 1ns/1ps

module wake_record;

    localparam int WORDS = 32;
    localparam real PERIOD_NS = 10.0;
    localparam int PHASES = 200;
    localparam int SLEEP_CYCLES = 4;
    localparam int READ_EDGES = 3;
    localparam int SHOWN_ERRORS = 20;
    localparam int MAX_SEEN = 64;

    `include "pins.svh"

    integer seed = 1;
    integer wake_errors = 0;
    logic [7:0] reference [0:WORDS-1];

    // model events
    realtime ready_ns = 0.0;
    realtime ce_release_ns = 0.0;
    realtime last_change_ns = 0.0;

    always @(posedge dut.ready)
        ready_ns = $realtime;

    always @(negedge dut.ce_clear)
        ce_release_ns = $realtime;

    always @(dout)
        last_change_ns = $realtime;

    `include "clock.svh"

    // watched accesses: DOUT just before the next rising edge and its last change after the edge
    logic watch = 1'b0;
    logic edge_watch = 1'b0;
    logic [4:0] edge_addr = '0;
    realtime edge_ns = 0.0;
    integer seen = 0;
    realtime seen_edge_ns [0:MAX_SEEN-1];
    realtime seen_settled_ns [0:MAX_SEEN-1];
    logic [7:0] seen_dout [0:MAX_SEEN-1];
    logic [4:0] seen_word [0:MAX_SEEN-1];

    always @(posedge clk) begin
        if (edge_watch && seen < MAX_SEEN) begin
            seen_edge_ns[seen] = edge_ns;
            seen_settled_ns[seen] = last_change_ns > edge_ns ? last_change_ns : -1.0;
            seen_dout[seen] = dout;
            seen_word[seen] = edge_addr;
            seen = seen + 1;
        end
        edge_ns = $realtime;
        edge_watch = watch;
        edge_addr = addr;
    end

    task automatic error(input string message);
        wake_errors = wake_errors + 1;
        if (wake_errors <= SHOWN_ERRORS)
            $display("wake error: %s", message);
    endtask

    task automatic present(input logic enable, input logic write, input logic [4:0] word, input logic [7:0] data,
                           input logic watched);
        @(negedge clk);
        ce = enable;
        we = write;
        addr = word;
        din = data;
        watch = watched;
    endtask

    // the last watched access is sampled at the edge after the idle
    task automatic settle;
        present(1'b0, 1'b0, 5'd0, 8'h00, 1'b0);
        @(posedge clk);
        #0.1;
    endtask

    task automatic drive_sleep(input realtime rise_ns, input realtime fall_ns);
        #(rise_ns - $realtime);
        sleep = 1'b1;
        #(fall_ns - $realtime);
        sleep = 1'b0;
    endtask

    // SLEEP rises 1 ns after the edge that registers the CE-low access presented here, and falls
    // phase_ns after the edge SLEEP_CYCLES periods later
    task automatic enter_sleep(input real phase_ns, output realtime release_ns);
        realtime entry_edge_ns;
        present(1'b0, 1'b0, 5'd0, 8'h00, 1'b0);
        entry_edge_ns = $realtime + PERIOD_NS / 2;
        release_ns = entry_edge_ns + SLEEP_CYCLES * PERIOD_NS + phase_ns;
        fork
            drive_sleep(entry_edge_ns + 1.0, release_ns);
        join_none
    endtask

    function automatic realtime released_at(input realtime release_ns);
        // a CE clear that has not released since this release never will in the pass
        return ce_release_ns >= release_ns ? ce_release_ns : 1.0e12;
    endfunction

    initial begin
        real phase_ns;
        realtime release_ns;
        realtime ce_free_ns;
        realtime wake_ns;
        real worst_wake_ns;
        real worst_phase_ns;
        real least_interval_ns;
        logic [7:0] fill [0:WORDS-1];
        logic [7:0] expected [0:WORDS-1];
        logic [7:0] want;
        logic [4:0] held_word;
        logic [4:0] read_word;
        logic [4:0] asleep_word;
        logic [4:0] first_word;
        logic [4:0] second_word;
        int first;

        worst_wake_ns = 0.0;
        worst_phase_ns = 0.0;
        least_interval_ns = 1.0e9;

        for (int p = 0; p < PHASES; p++) begin
            phase_ns = (p + 0.5) * PERIOD_NS / PHASES;
            held_word = p % WORDS;
            read_word = (p + 16) % WORDS;
            asleep_word = (p + 3) % WORDS;
            first_word = (p + 5) % WORDS;
            second_word = (p + 9) % WORDS;

            // known data, the read word the complement of the held one
            foreach (fill[w])
                fill[w] = $random(seed);
            fill[read_word] = ~fill[held_word];
            for (int w = 0; w < WORDS; w++) begin
                present(1'b1, 1'b1, w, fill[w], 1'b0);
                reference[w] = fill[w];
            end
            present(1'b1, 1'b0, held_word, 8'h00, 1'b0);

            // reads at every edge through the sleep and after the release
            seen = 0;
            enter_sleep(phase_ns, release_ns);
            repeat (SLEEP_CYCLES + READ_EDGES)
                present(1'b1, 1'b0, read_word, 8'h00, 1'b1);
            settle();

            ce_free_ns = released_at(release_ns);
            first = -1;
            for (int i = 0; i < seen; i++) begin
                want = seen_edge_ns[i] > ce_free_ns ? reference[read_word] : reference[held_word];
                if (seen_dout[i] !== want)
                    error($sformatf("phase %0.3f ns: the read at the edge %0.3f ns from the release gave 0x%h, expected 0x%h",
                                    phase_ns, seen_edge_ns[i] - release_ns, seen_dout[i], want));
                else if (first < 0 && seen_dout[i] === reference[read_word])
                    first = i;
            end
            if (first < 0)
                error($sformatf("phase %0.3f ns: no read worked within %0d edges of the release", phase_ns,
                                READ_EDGES));
            else if (seen_settled_ns[first] < 0.0)
                error($sformatf("phase %0.3f ns: the first read left DOUT unchanged", phase_ns));
            else begin
                wake_ns = seen_settled_ns[first] - release_ns;
                if (wake_ns > worst_wake_ns) begin
                    worst_wake_ns = wake_ns;
                    worst_phase_ns = phase_ns;
                end
                if (seen_edge_ns[first] - release_ns < least_interval_ns)
                    least_interval_ns = seen_edge_ns[first] - release_ns;
            end

            // writes at every edge through the sleep and at the first two edges after the release
            seen = 0;
            enter_sleep(phase_ns, release_ns);
            repeat (SLEEP_CYCLES)
                present(1'b1, 1'b1, asleep_word, ~reference[asleep_word], 1'b0);
            present(1'b1, 1'b1, first_word, ~reference[first_word], 1'b0);
            present(1'b1, 1'b1, second_word, ~reference[second_word], 1'b0);
            for (int w = 0; w < WORDS; w++)
                present(1'b1, 1'b0, w, 8'h00, 1'b1);
            settle();

            // a write may land only at an edge after the CE clear released
            ce_free_ns = released_at(release_ns);
            foreach (expected[w])
                expected[w] = reference[w];
            if (release_ns + PERIOD_NS - phase_ns > ce_free_ns)
                expected[first_word] = ~reference[first_word];
            if (release_ns + 2 * PERIOD_NS - phase_ns > ce_free_ns)
                expected[second_word] = ~reference[second_word];
            for (int i = 0; i < seen; i++)
                if (seen_dout[i] !== expected[seen_word[i]])
                    error($sformatf("phase %0.3f ns: word %0d read 0x%h after the writes, expected 0x%h (READY %0.3f ns and the CE clear's release %0.3f ns after SLEEP fell)",
                                    phase_ns, seen_word[i], seen_dout[i], expected[seen_word[i]],
                                    ready_ns - release_ns, ce_free_ns - release_ns));
        end

        $display("phases = %0d", PHASES);
        if (least_interval_ns < 1.0e9) begin
            $display("worst_wake_ns = %0.4f", worst_wake_ns);
            $display("worst_wake_phase_ns = %0.4f", worst_phase_ns);
            $display("least_interval_ns = %0.4f", least_interval_ns);
        end else
            $display("no phase woke up");
        $display("wake_errors = %0d", wake_errors);
        $finish;
    end

endmodule
