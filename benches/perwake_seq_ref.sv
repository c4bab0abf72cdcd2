// Reference model of the Perwake wake-up sequencer, for benches/perwake_seq_tb.sv.
//
// Written from the intent (architecture, Sequencer; the state table in rtl/perwake_seq.sv's header),
// not from the RTL's coding: it has no synchroniser, clock gate, state register or counter. It counts
// the rising edges of the ungated clock CLK since EN rose and reads the output word off that count:
//
//   edges since EN rose (n)                         state   {fc_en, bias_en, out_en, ready}
//   0 .. 2                                          OFF     0000   two edges release the reset
//                                                                  synchroniser, the third registers
//   3 .. 2+N_FC                                     CHARGE  1100
//   3+N_FC .. 2+N_FC+N_BIAS                         BIAS    0100
//   3+N_FC+N_BIAS .. 2+N_FC+N_BIAS+N_SETTLE         ON      1110   fast charge on again until READY
//   from 3+N_FC+N_BIAS+N_SETTLE                     READY   0111
//
// so that with EN rising 2 ns after a clock edge CHARGE appears 60 ns later (the architecture's wake
// budget) and each timed state lasts exactly its N clocks. EN low gives n = 0 at once: OFF, with or
// without a clock.
//
// EN is asynchronous to CLK. A CLK rising edge within APERTURE of EN's rise may or may not be taken,
// so the model keeps two counts: n_early takes such an edge, n_late does not; edges farther out count
// in both. The two words differ by exactly one clock, and the bench accepts one or the other for a
// whole wake, never a mix. APERTURE, 0.5 ns, covers the kit's sg13g2_lgcp_1 GATE timing at
// typical (sg13g2_stdcell_typ_1p20V_25C.lib: setup_rising up to 0.41 ns, hold_rising up to 0.17 ns
// over its slew table). EN near a CLK falling edge is not ambiguous: only rising edges count.

`timescale 1ns/1ps

module perwake_seq_ref #(
    parameter int      N_FC     = 3,
    parameter int      N_BIAS   = 2,
    parameter int      N_SETTLE = 2,
    parameter realtime APERTURE = 0.5
) (
    input  logic       clk,
    input  logic       en,
    output logic [3:0] word_early,  // {fc_en, bias_en, out_en, ready} if the edge near EN's rise was taken
    output logic [3:0] word_late    // ... if it was not (equal to word_early when there was none)
);

    localparam logic [3:0] W_OFF    = 4'b0000;
    localparam logic [3:0] W_CHARGE = 4'b1100;
    localparam logic [3:0] W_BIAS   = 4'b0100;
    localparam logic [3:0] W_ON     = 4'b1110;
    localparam logic [3:0] W_READY  = 4'b0111;
    localparam int SYNC = 2;         // edges through the two-flop reset synchroniser
    localparam int NSAT = 1 << 20;   // the counts stop here: READY holds long before

    function automatic logic [3:0] word_after(input int n);
        int k;
        if (n <= SYNC) return W_OFF;
        k = n - SYNC - 1;            // clocks since CHARGE was registered
        if (k < N_FC)                    return W_CHARGE;
        if (k < N_FC + N_BIAS)           return W_BIAS;
        if (k < N_FC + N_BIAS + N_SETTLE) return W_ON;
        return W_READY;
    endfunction

    realtime t_en_rise  = -1.0e9;
    realtime t_clk_rise = -1.0e9;
    logic    awake      = 1'b0;      // EN high since t_en_rise
    int      n_early    = 0;
    int      n_late     = 0;

    // The three processes compare times, not the order in which events of one time step run, so an
    // EN edge and a CLK edge at the same instant give the same counts either way.
    always @(posedge en) if (en === 1'b1) begin
        t_en_rise = $realtime;
        awake     = 1'b1;
        n_late    = 0;
        n_early   = ($realtime - t_clk_rise <= APERTURE) ? 1 : 0;
    end

    always @(negedge en) begin
        awake   = 1'b0;
        n_early = 0;
        n_late  = 0;
    end

    always @(posedge clk) begin
        t_clk_rise = $realtime;
        if (awake && en === 1'b1) begin
            if (n_early < NSAT) n_early = n_early + 1;
            if ($realtime - t_en_rise > APERTURE && n_late < NSAT) n_late = n_late + 1;
        end
    end

    assign word_early = word_after(n_early);
    assign word_late  = word_after(n_late);

endmodule
