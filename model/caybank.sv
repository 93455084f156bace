`timescale 1ns/1ps

module caybank (
    input  logic       clk,
    input  logic       ce,
    input  logic       we,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic       sleep,
    output logic [7:0] dout
);

    localparam int WORDS = 32;
    localparam int BITS = 8;
    localparam real PI = 3.14159265358979;

    // block figures
    real vdd_v;
    real t_wordline_ns;
    real t_wordline_off_ns;
    real amplifier_split_rate_mv_per_ps;
    real t_sense_enable_ns;
    real offset_mv;
    real offset_sigma_mv;
    real split_reference_mv;
    real t_sense_dout_rise_ns;
    real t_sense_dout_fall_ns;
    real tau_latch_ns;
    real t_sense_window_ns;
    real t_write_ns;
    real t_ready_ns;
    real t_ce_ns;
    real t_collapse_ns;
    integer offset_seed;
    bit report;

    // array and sense slices
    logic [7:0] words [0:WORDS-1];
    real slice_offset_mv [0:BITS-1];

    // input registers
    logic ce_q = 1'b0;
    logic we_q = 1'b0;
    logic [4:0] addr_q;
    logic [7:0] din_q;

    // sleep controller
    logic asleep = 1'b1;
    logic ready = 1'b0;
    logic we_clear = 1'b1;
    logic ce_clear = 1'b1;

    // The output latches power up in an undefined state in silicon. The model starts them at 0, as the
    // transistor benches do.
    logic [7:0] dout_q = 8'h00;
    assign dout = dout_q;

    // periphery rail
    real vddp_v = 0.0;
    real rail_from_v = 0.0;
    realtime rail_since_ns = 0.0;

    // Every SLEEP edge starts a new epoch. A landing scheduled in an older epoch is dropped, which is how
    // the clamps cut an access in flight.
    integer epoch = 0;

    // last read
    real split_at_sae_mv;
    real access_ns;
    integer wrong_bits;
    event read_done;

    function automatic real figure(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "caybank: plusarg +%s is missing", name);
        return value;
    endfunction

    function automatic real slower_dout_ns;
        return t_sense_dout_rise_ns > t_sense_dout_fall_ns ? t_sense_dout_rise_ns : t_sense_dout_fall_ns;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // VDDP decays with t_collapse_ns in sleep. After a release it rises on a half cosine that reaches the
    // rail at READY. The shape is for waveforms only, and no logic reads it.
    function automatic real vddp_at(input realtime now);
        real elapsed;
        elapsed = now - rail_since_ns;
        if (asleep)
            return elapsed > 0.0 ? rail_from_v * $exp(-elapsed / t_collapse_ns) : rail_from_v;
        if (elapsed >= t_ready_ns)
            return vdd_v;
        return rail_from_v + (vdd_v - rail_from_v) * (1.0 - $cos(PI * elapsed / t_ready_ns)) / 2.0;
    endfunction

    always @(clk or ready or epoch)
        vddp_v = vddp_at($realtime);

    task automatic wait_until(input realtime at);
        if (at > $realtime)
            #(at - $realtime);
    endtask

    // sleep entry
    task automatic enter_sleep;
        rail_from_v = vddp_at($realtime);
        rail_since_ns = $realtime;
        asleep = 1'b1;
        epoch = epoch + 1;
        ready = 1'b0;
        we_clear = 1'b1;
        ce_clear = 1'b1;
        addr_q = 'x;
        din_q = 'x;
    endtask

    // release and READY
    task automatic release_sleep;
        integer release_epoch;
        realtime released_ns;
        rail_from_v = vddp_at($realtime);
        rail_since_ns = $realtime;
        asleep = 1'b0;
        epoch = epoch + 1;
        release_epoch = epoch;
        released_ns = $realtime;

        wait_until(released_ns + t_ready_ns);
        if (epoch != release_epoch)
            return;
        ready = 1'b1;
        we_clear = 1'b0;

        wait_until(released_ns + t_ready_ns + t_ce_ns);
        if (epoch != release_epoch)
            return;
        ce_clear = 1'b0;
    endtask

    // registers
    always @(posedge clk or posedge ce_clear)
        if (ce_clear)
            ce_q <= 1'b0;
        else
            ce_q <= ce;

    always @(posedge clk or posedge we_clear)
        if (we_clear)
            we_q <= 1'b0;
        else
            we_q <= we;

    // ADDR and DIN sit on VDDP and hold x until the first edge after READY
    always @(posedge clk)
        if (ready) begin
            addr_q <= addr;
            din_q <= din;
        end

    // write
    task automatic write_access(input logic [4:0] word, input logic [7:0] data, input integer access_epoch);
        realtime start_ns;
        start_ns = $realtime;
        wait_until(start_ns + t_write_ns);
        if (epoch != access_epoch)
            return;
        if ($isunknown(word))
            foreach (words[w])
                words[w] = 'x;
        else
            words[word] = data;
    endtask

    // read
    task automatic read_access(input logic [4:0] word, input integer access_epoch);
        realtime start_ns;
        real wordline_open_ns;
        real split_mv;
        real input_mv;
        real regeneration_ns;
        real land_ns [0:BITS-1];
        real changed_ns;
        logic [7:0] stored;
        logic [7:0] value;
        bit resolved;
        bit [7:0] landed;
        integer wrong;
        integer next;
        start_ns = $realtime;
        stored = $isunknown(word) ? 'x : words[word];

        // amplifier-node split at SAE
        wordline_open_ns = (t_sense_enable_ns < t_wordline_off_ns ? t_sense_enable_ns : t_wordline_off_ns)
                           - t_wordline_ns;
        if (wordline_open_ns < 0.0)
            wordline_open_ns = 0.0;
        split_mv = amplifier_split_rate_mv_per_ps * 1000.0 * wordline_open_ns;

        // decision and landing of each bit
        wrong = 0;
        for (int b = 0; b < BITS; b++) begin
            input_mv = (stored[b] === 1'b1 ? split_mv : -split_mv) - slice_offset_mv[b];
            resolved = input_mv != 0.0;
            if (resolved) begin
                regeneration_ns = tau_latch_ns * $ln(split_reference_mv / magnitude(input_mv));
                resolved = regeneration_ns <= t_sense_window_ns;
            end

            // DOUT falls more slowly than it rises, and an unknown bit takes the slower
            if ($isunknown(stored[b])) begin
                value[b] = 1'bx;
                land_ns[b] = t_sense_enable_ns + slower_dout_ns();
            end else if (!resolved) begin
                // still regenerating when the output latch closes
                value[b] = 1'bx;
                land_ns[b] = t_sense_enable_ns + slower_dout_ns() + t_sense_window_ns;
            end else begin
                value[b] = input_mv > 0.0;
                land_ns[b] = t_sense_enable_ns + (value[b] ? t_sense_dout_rise_ns : t_sense_dout_fall_ns)
                             + regeneration_ns;
            end

            if (!$isunknown(stored[b]) && (input_mv > 0.0) != stored[b])
                wrong = wrong + 1;
        end

        // DOUT in landing order
        landed = '0;
        changed_ns = 0.0;
        repeat (BITS) begin
            next = -1;
            for (int b = 0; b < BITS; b++)
                if (!landed[b] && (next < 0 || land_ns[b] < land_ns[next]))
                    next = b;
            wait_until(start_ns + land_ns[next]);
            if (epoch != access_epoch)
                break;
            landed[next] = 1'b1;
            if (dout_q[next] !== value[next]) begin
                dout_q[next] = value[next];
                changed_ns = land_ns[next];
            end
        end

        split_at_sae_mv = split_mv;
        access_ns = changed_ns;
        wrong_bits = wrong;
        -> read_done;
        if (report)
            $display("read %0.3f word %0d data 0x%h access_ns %0.4f split_at_sae_mv %0.2f wrong_bits %0d",
                     start_ns, word, dout_q, access_ns, split_at_sae_mv, wrong_bits);
    endtask

    // falling edge
    always @(negedge clk)
        if (ce_q === 1'b1 && we_q === 1'b0)
            fork
                read_access(addr_q, epoch);
            join_none
        else if (ce_q === 1'b1 && we_q === 1'b1)
            fork
                write_access(addr_q, din_q, epoch);
            join_none
        else if (ce_q !== 1'b0) begin
            // unknown CE or WE turns what it may have touched to x
            if (we_q !== 1'b1)
                dout_q = 'x;
            if (we_q !== 1'b0)
                fork
                    write_access(addr_q, 'x, epoch);
                join_none
        end

    // parameters, offsets and power-up
    initial begin
        integer seed;
        vdd_v = figure("vdd_v");
        t_wordline_ns = figure("t_wordline_ns");
        t_wordline_off_ns = figure("t_wordline_off_ns");
        amplifier_split_rate_mv_per_ps = figure("amplifier_split_rate_mv_per_ps");
        t_sense_enable_ns = figure("t_sense_enable_ns");
        offset_mv = figure("offset_mv");
        offset_sigma_mv = figure("offset_sigma_mv");
        split_reference_mv = figure("split_reference_mv");
        t_sense_dout_rise_ns = figure("t_sense_dout_rise_ns");
        t_sense_dout_fall_ns = figure("t_sense_dout_fall_ns");
        tau_latch_ns = figure("tau_latch_ns");
        t_sense_window_ns = figure("t_sense_window_ns");
        t_write_ns = figure("t_write_ns");
        t_ready_ns = figure("t_ready_ns");
        t_ce_ns = figure("t_ce_ns");
        t_collapse_ns = figure("t_collapse_ns");
        if (!$value$plusargs("offset_seed=%d", offset_seed))
            $fatal(1, "caybank: plusarg +offset_seed is missing");
        report = $test$plusargs("report");

        // $dist_normal returns an integer, so N(0,1) is drawn in millionths
        seed = offset_seed;
        for (int b = 0; b < BITS; b++)
            if (offset_seed == 0)
                slice_offset_mv[b] = offset_mv;
            else
                slice_offset_mv[b] = offset_mv + offset_sigma_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;

        // time 0 is a release if SLEEP is low
        if (sleep === 1'b0)
            fork
                release_sleep();
            join_none
        forever begin
            @(sleep);
            if (sleep === 1'b0)
                fork
                    release_sleep();
                join_none
            else
                enter_sleep();
        end
    end

endmodule
