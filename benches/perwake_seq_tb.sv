// Self-checking bench of the Perwake wake-up sequencer (rtl/perwake_seq.sv) around its reference model
// (benches/perwake_seq_ref.sv), in Icarus with the kit's sg13g2_lgcp_1 model. Run by benches/logic.sh.
//
// Four harnesses run side by side, each a sequencer and a reference model at one parameter set: the
// default (3, 2, 2), all ones, a larger set (9, 5, 7) and one whose longest count is a power of two
// (4, 8, 16), where the counter is just wide enough. Each harness drives its own CLK (50 MHz, rising
// edges at 10 + 20k ns) and EN:
//   - EN undefined, then low with no clock, then low with the clock running: outputs OFF, never X;
//   - a wake with EN 2 ns after a clock edge, READY held for some clocks;
//   - EN dropped in OFF (after one and two gated edges), in the first and last clock of CHARGE, BIAS
//     and ON, and in READY, in either CLK phase, each followed by a whole re-wake;
//   - EN dropped with the clock stopped high and low (in CHARGE, ON and READY): OFF with no clock;
//   - EN rising and falling at -3, -1, -0.3, -0.001, 0, +0.001, +0.3, +1 and +3 ns from a CLK rising
//     and a CLK falling edge (both CLK phases), each followed by a whole wake;
//   - EN low pulses across a rising edge and inside each CLK phase.
// The checks, each counted, and each printing a FAIL line with what and when when it fails:
//   - every 10 ns (5 ns after each CLK edge, and on when the clock is stopped) the outputs equal the
//     reference's word; where EN rose within the aperture of an edge, its early or late word, one of
//     the two for the whole wake;
//   - 1 ps after EN falls the outputs are OFF;
//   - outputs change only at a gated-clock rising edge or when EN falls, and the gated clock has no
//     rising edge while EN is low;
//   - every change of state seen with EN high is the next in the sequence, CHARGE comes on the third
//     gated edge after EN rose, and CHARGE, BIAS and ON last exactly N_FC, N_BIAS, N_SETTLE gated edges;
//   - at the end, that each state was reached and had EN dropped in it, each count was measured, and
//     wakes took the early and the late side of the aperture.
// It prints "failures = N" and "checks = M" (all harnesses).

`timescale 1ns/1ps

module perwake_seq_harness #(
    parameter int N_FC     = 3,
    parameter int N_BIAS   = 2,
    parameter int N_SETTLE = 2,
    parameter     NAME     = "default"
) ();

    localparam realtime T = 20.0;    // 50 MHz
    localparam logic [3:0] W_OFF    = 4'b0000;
    localparam logic [3:0] W_CHARGE = 4'b1100;
    localparam logic [3:0] W_BIAS   = 4'b0100;
    localparam logic [3:0] W_ON     = 4'b1110;
    localparam logic [3:0] W_READY  = 4'b0111;
    localparam int WAKE_CLOCKS = 3 + N_FC + N_BIAS + N_SETTLE;   // EN rise to READY

    logic phase = 1'b0;   // free-running 50 MHz grid; CLK follows it while clk_run
    logic clk = 1'b0;
    logic clk_run = 1'b0;
    logic en;             // undefined until 1 ns
    logic fc_en, bias_en, out_en, ready;
    wire  [3:0] word = {fc_en, bias_en, out_en, ready};
    logic [3:0] word_early, word_late;

    perwake_seq #(.N_FC(N_FC), .N_BIAS(N_BIAS), .N_SETTLE(N_SETTLE)) dut (
        .clk(clk), .en(en), .fc_en(fc_en), .bias_en(bias_en), .out_en(out_en), .ready(ready));

    perwake_seq_ref #(.N_FC(N_FC), .N_BIAS(N_BIAS), .N_SETTLE(N_SETTLE)) ref_m (
        .clk(clk), .en(en), .word_early(word_early), .word_late(word_late));

    int   failures = 0;
    int   checks   = 0;
    logic done     = 1'b0;
    logic started  = 1'b0;   // EN has been low

    always #(T / 2) phase = ~phase;
    always @(phase or clk_run) if (clk_run) clk = phase;

    function automatic string wname(input logic [3:0] w);
        case (w)
            W_OFF:    return "OFF";
            W_CHARGE: return "CHARGE";
            W_BIAS:   return "BIAS";
            W_ON:     return "ON";
            W_READY:  return "READY";
            default:  return $sformatf("%b", w);
        endcase
    endfunction

    function automatic int sidx(input logic [3:0] w);
        case (w)
            W_OFF: return 0; W_CHARGE: return 1; W_BIAS: return 2; W_ON: return 3; W_READY: return 4;
            default: return -1;
        endcase
    endfunction

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL [%0s] at %0.3f ns: %0s", NAME, $realtime, what);
        end
    endtask

    // ---------------------------------------------------------------- observation
    realtime t_en_rise  = -1.0e9;
    realtime t_en_fall  = -1.0e9;
    realtime t_gclk     = -1.0e9;   // last gated-clock rising edge
    int      wake_edges = 0;        // gated rising edges since EN last rose
    int      enter_edges = 0;       // wake_edges when the present state was first seen
    logic    en_fell    = 1'b0;     // EN fell since the last sample
    logic [3:0] prev_word = W_OFF;
    int      hyp = 0;               // 0 either side of the aperture, 1 early, 2 late (for this wake)
    int      visited [0:4] = '{0, 0, 0, 0, 0};
    int      dropped [0:4] = '{0, 0, 0, 0, 0};
    int      timed   [0:4] = '{0, 0, 0, 0, 0};   // counts measured: [0] OFF->CHARGE, [1..3] N_*
    int      n_early = 0, n_late = 0;            // wakes decided on either side of the aperture
    event    sampled;

    initial begin
        #1.0 en = 1'b0;
        #1.0 started = 1'b1;
    end

    // Same-instant EN and gated-clock edges: both processes compare times, whatever their order.
    // The gated clock is stopped while EN is low (power-down current): a rising edge with EN low is
    // allowed only at the instant EN falls.
    always @(posedge dut.gclk) begin
        t_gclk = $realtime;
        if (en === 1'b1) wake_edges = wake_edges + 1;
        if (started) check(en === 1'b1 || t_en_fall == $realtime, "gated clock rose with EN low");
    end

    always @(posedge en) if (en === 1'b1) begin
        t_en_rise  = $realtime;
        wake_edges = (t_gclk == $realtime) ? 1 : 0;
        hyp        = 0;
    end

    always @(negedge en) begin
        t_en_fall = $realtime;
        en_fell   = 1'b1;
        if (started) begin
            if (sidx(word) >= 0) dropped[sidx(word)] = dropped[sidx(word)] + 1;
            #0.001;
            check(word === W_OFF, $sformatf("outputs %0s 1 ps after EN fell at %0.3f ns, expected OFF at once",
                                            wname(word), t_en_fall));
        end
    end

    always @(word) if (started) begin
        check($realtime == t_gclk || $realtime == t_en_fall,
              $sformatf("outputs changed to %b with neither a gated-clock rising edge nor EN falling",
                        word));
    end

    // Samples 5 ns after every edge of the grid, whether CLK runs or not.
    always @(phase) begin
        #(T / 4);
        if (started) sample();
        -> sampled;
    end

    function automatic string rose_note();
        if (t_en_rise < 0.0) return "EN has not risen yet";
        return $sformatf("EN rose at %0.3f ns", t_en_rise);
    endfunction

    task automatic sample();
        bit ok_e, ok_l;
        int s, p;
        ok_e = (word === word_early);
        ok_l = (word === word_late);
        case (hyp)
            0: begin
                if (ok_e && !ok_l) begin hyp = 1; n_early = n_early + 1; end
                else if (ok_l && !ok_e) begin hyp = 2; n_late = n_late + 1; end
                if (word_early === word_late)
                    check(ok_e, $sformatf("outputs %0s, reference %0s (%0s)",
                                          wname(word), wname(word_late), rose_note()));
                else
                    check(ok_e || ok_l, $sformatf("outputs %0s, reference %0s or one clock later %0s (EN rose at %0.3f ns)",
                                                  wname(word), wname(word_early), wname(word_late), t_en_rise));
            end
            1: check(ok_e, $sformatf("outputs %0s, reference %0s (EN rose at %0.3f ns, taken at the edge in the aperture)",
                                     wname(word), wname(word_early), t_en_rise));
            default: check(ok_l, $sformatf("outputs %0s, reference %0s (EN rose at %0.3f ns, taken one clock after the aperture)",
                                           wname(word), wname(word_late), t_en_rise));
        endcase

        s = sidx(word);
        p = sidx(prev_word);
        if (s >= 0) visited[s] = visited[s] + 1;
        if (word !== prev_word) begin
            if (s == 0) begin
                check(en_fell === 1'b1, $sformatf("outputs went from %0s to OFF with EN high", wname(prev_word)));
            end else if (s < 0) begin
                check(1'b0, $sformatf("outputs %b are no state's code", word));
            end else if (s != p + 1) begin
                check(1'b0, $sformatf("outputs went from %0s to %0s", wname(prev_word), wname(word)));
            end else if (s == 1) begin
                check(wake_edges == 3, $sformatf("CHARGE came on gated edge %0d after EN rose at %0.3f ns, expected 3",
                                                 wake_edges, t_en_rise));
                timed[0] = timed[0] + 1;
            end else if (!en_fell) begin
                check(wake_edges - enter_edges == ((p == 1) ? N_FC : (p == 2) ? N_BIAS : N_SETTLE),
                      $sformatf("%0s lasted %0d gated clocks, expected %0d", wname(prev_word),
                                wake_edges - enter_edges, (p == 1) ? N_FC : (p == 2) ? N_BIAS : N_SETTLE));
                timed[p] = timed[p] + 1;
            end
            enter_edges = wake_edges;
        end
        prev_word = word;
        en_fell   = 1'b0;
    endtask

    // ---------------------------------------------------------------- stimulus
    task automatic wait_until(input realtime t);
        if (t > $realtime) #(t - $realtime);
    endtask

    // The first CLK edge of a kind (rising at 10 + 20k ns, falling at 20 + 20k ns) with edge + off at
    // least 0.1 ns from now.
    function automatic realtime edge_at(input bit falling, input realtime off);
        realtime base, t;
        base = falling ? 20.0 : 10.0;
        t = base;
        while (t + off < $realtime + 0.1) t = t + T;
        return t + off;
    endfunction

    task automatic en_rise(input bit falling, input realtime off);
        wait_until(edge_at(falling, off));
        en = 1'b1;
    endtask

    task automatic en_fall(input bit falling, input realtime off);
        wait_until(edge_at(falling, off));
        en = 1'b0;
    endtask

    task automatic clocks(input int n);
        wait_until(edge_at(1'b0, 0.0) + (n - 1) * T);
    endtask

    // Waits at the samples until the reference's late word is w (it is the early word when EN rose
    // away from an edge); a timeout is a failure.
    task automatic wait_ref(input logic [3:0] w);
        int k;
        for (k = 0; k < 2 * (WAKE_CLOCKS + 4); k++) begin
            @(sampled);
            if (word_late === w) return;
        end
        check(1'b0, $sformatf("stimulus: the reference did not reach %0s", wname(w)));
    endtask

    // A whole wake from EN 2 ns after a rising edge, READY held for a few clocks, then EN low for two.
    task automatic whole_wake(input bit fall_phase);
        en_rise(1'b0, 2.0);
        wait_ref(W_READY);
        clocks(3);
        en_fall(fall_phase, 7.0);
        clocks(2);
    endtask

    // Holds CLK at level: at once if it is there, else 1 ns after its next edge to that level.
    task automatic stop_clock(input bit level);
        if (clk !== level) begin
            if (level) @(posedge clk); else @(negedge clk);
            #1.0;
        end
        clk_run = 1'b0;
    endtask

    task automatic start_clock();
        wait (phase === clk);
        clk_run = 1'b1;
    endtask

    realtime offs [0:8] = '{-3.0, -1.0, -0.3, -0.001, 0.0, 0.001, 0.3, 1.0, 3.0};
    logic [3:0] timed_states [0:3] = '{W_CHARGE, W_BIAS, W_ON, W_READY};

    initial begin : stimulus
        int i, j, f, lst;
        realtime t0;
        logic [3:0] s;

        // EN low with no clock (from 1 ns), then with the clock running.
        wait_until(45.0);
        start_clock();
        clocks(4);

        whole_wake(1'b0);

        // EN dropped in OFF after one and after two gated edges, then a re-wake.
        for (j = 1; j <= 2; j++) begin
            en_rise(1'b0, 2.0);
            t0 = $realtime - 2.0;
            wait_until(t0 + j * T + 7.0);
            en = 1'b0;
            clocks(2);
            whole_wake(1'b1);
        end

        // EN dropped in the first and in the last clock of each timed state, and in READY, in the
        // high (edge + 7 ns) and the low (edge + 17 ns) CLK phase; each followed by a whole re-wake.
        for (i = 0; i < 4; i++) for (lst = 0; lst <= 1; lst++) for (f = 0; f <= 1; f++) begin
            s = timed_states[i];
            en_rise(1'b0, 2.0);
            wait_ref(s);                              // 5 ns after the edge that entered s
            t0 = $realtime - 5.0;
            if (lst) t0 = t0 + T * ((s == W_CHARGE) ? N_FC - 1 : (s == W_BIAS) ? N_BIAS - 1
                                    : (s == W_ON) ? N_SETTLE - 1 : 4);
            wait_until(t0 + (f ? 17.0 : 7.0));
            en = 1'b0;
            clocks(2);
            whole_wake(f[0]);
        end

        // EN dropped with the clock stopped high and low: OFF at once and while no clock runs.
        for (i = 0; i < 3; i++) for (f = 0; f <= 1; f++) begin
            s = (i == 0) ? W_CHARGE : (i == 1) ? W_ON : W_READY;
            en_rise(1'b0, 2.0);
            wait_ref(s);                              // 5 ns after a rising edge: CLK high
            stop_clock(f[0] ? 1'b0 : 1'b1);           // high now, or low after the falling edge
            #13.0 en = 1'b0;
            #100.0;
            start_clock();
            clocks(2);
            whole_wake(1'b0);
        end

        // EN rising near a CLK rising and a CLK falling edge, then the whole wake.
        for (f = 0; f <= 1; f++) for (i = 0; i < 9; i++) begin
            en_rise(f[0], offs[i]);
            wait_ref(W_READY);
            clocks(2);
            en_fall(1'b0, 7.0);
            clocks(2);
        end

        // EN falling near a CLK rising and a CLK falling edge, in each timed state and READY in turn.
        for (f = 0; f <= 1; f++) for (i = 0; i < 9; i++) begin
            en_rise(1'b0, 2.0);
            wait_ref(timed_states[(i + f) % 4]);
            en_fall(f[0], offs[i]);
            clocks(2);
        end

        // EN low pulses in READY: across a rising edge (0.6 ns and 2 ns), inside the high and inside
        // the low CLK phase; each is a power-down and a whole re-wake.
        for (i = 0; i < 4; i++) begin
            en_rise(1'b0, 2.0);
            wait_ref(W_READY);
            clocks(1);
            case (i)
                0: begin en_fall(1'b0, -0.3); en_rise(1'b0, 0.3); end
                1: begin en_fall(1'b0, -1.0); en_rise(1'b0, 1.0); end
                2: begin en_fall(1'b0, 2.0);  en_rise(1'b0, 6.0); end
                default: begin en_fall(1'b1, 2.0); en_rise(1'b1, 6.0); end
            endcase
            wait_ref(W_READY);
            clocks(2);
            en_fall(1'b0, 7.0);
            clocks(2);
        end

        clocks(4);

        // Coverage: each is a check, so that a bench that stopped reaching a case fails.
        for (i = 0; i < 5; i++) begin
            check(visited[i] > 0, $sformatf("coverage: state %0d never seen", i));
            check(dropped[i] > 0, $sformatf("coverage: EN never dropped in state %0d", i));
        end
        for (i = 0; i < 4; i++)
            check(timed[i] > 0, $sformatf("coverage: count %0d never measured", i));
        check(n_early > 0, "coverage: no wake took the edge inside the aperture");
        check(n_late > 0, "coverage: no wake took the clock after the aperture");

        $display("harness %0s (N_FC %0d, N_BIAS %0d, N_SETTLE %0d): %0d checks, %0d failed; EN dropped in OFF %0d, CHARGE %0d, BIAS %0d, ON %0d, READY %0d; counts measured OFF-CHARGE %0d, CHARGE %0d, BIAS %0d, ON %0d; wakes decided in the aperture early %0d, late %0d",
                 NAME, N_FC, N_BIAS, N_SETTLE, checks, failures,
                 dropped[0], dropped[1], dropped[2], dropped[3], dropped[4],
                 timed[0], timed[1], timed[2], timed[3], n_early, n_late);
        done = 1'b1;
    end

endmodule

module perwake_seq_tb;

    perwake_seq_harness #(.N_FC(3), .N_BIAS(2), .N_SETTLE(2),  .NAME("3/2/2")) h_default ();
    perwake_seq_harness #(.N_FC(1), .N_BIAS(1), .N_SETTLE(1),  .NAME("1/1/1")) h_ones ();
    perwake_seq_harness #(.N_FC(9), .N_BIAS(5), .N_SETTLE(7),  .NAME("9/5/7")) h_large ();
    perwake_seq_harness #(.N_FC(4), .N_BIAS(8), .N_SETTLE(16), .NAME("4/8/16")) h_pow2 ();

    // A limit on simulated time: a bench that stops short prints no figures (logic.sh then fails).
    initial begin
        #1ms;
        $display("ERROR: the bench did not finish within 1 ms of simulated time");
        $finish;
    end

    initial begin
        wait (h_default.done && h_ones.done && h_large.done && h_pow2.done);
        $display("failures = %0d", h_default.failures + h_ones.failures + h_large.failures + h_pow2.failures);
        $display("checks = %0d", h_default.checks + h_ones.checks + h_large.checks + h_pow2.checks);
        $finish;
    end

endmodule
