// Perwake wake-up sequencer (Perwake architecture, Sequencer).
//
//   state   fc_en bias_en out_en ready   leaves after
//   OFF       0     0       0      0     EN high, through the reset synchroniser
//   CHARGE    1     1       0      0     N_FC clocks
//   BIAS      0     1       0      0     N_BIAS clocks
//   ON        1     1       1      0     N_SETTLE clocks, then READY
//   READY     0     1       1      1     stays until EN falls
//
// fc_en stays 1 through ON (second review, case 1): when OUT_EN releases the clamp, the
// power-stage gates draw their DC-block charge from VBP through the gate-bias rppd, so VBP's
// fast-charge copy keeps driving that line until READY instead of the filtered bias alone.
//
// EN low clears every flop asynchronously (immediate power-down) and stops the clock.
// With EN rising 2 ns after a clock edge at t = 0 (50 MHz): the gated clock's first edge is
// at 20 ns, the synchroniser releases at 40 ns, CHARGE appears at 60 ns, BIAS at
// 60 + 20 N_FC, ON after N_BIAS more clocks and READY after N_SETTLE more.
// Each N_* is at least 1.

`timescale 1ns/1ps

module perwake_seq #(
    parameter int N_FC     = 3,
    parameter int N_BIAS   = 2,
    parameter int N_SETTLE = 2
) (
    // Port order matters: d_cosim maps its input vector to the inputs in this order
    // and its output vector to the outputs in this order.
    input  logic clk,
    input  logic en,
    output logic fc_en,
    output logic bias_en,
    output logic out_en,
    output logic ready
);

    // The state code is the output word {fc_en, bias_en, out_en, ready}, so each output is a
    // flop's Q with no decoding logic after it: no glitches reach the level shifters.
    // fsm_encoding "none" keeps synthesis from re-encoding it.
    typedef enum logic [3:0] {
        OFF    = 4'b0000,
        CHARGE = 4'b1100,
        BIAS   = 4'b0100,
        ON     = 4'b1110,
        READY  = 4'b0111
    } state_t;

    // One down-counter shared by the timed states, as narrow as the longest of them needs.
    localparam int NMAX = (N_FC > N_BIAS) ? ((N_FC > N_SETTLE) ? N_FC : N_SETTLE)
                                          : ((N_BIAS > N_SETTLE) ? N_BIAS : N_SETTLE);
    localparam int CW   = (NMAX > 1) ? $clog2(NMAX) : 1;

    logic        gclk;
    logic [1:0]  sync;
    logic        rst_n;
    (* fsm_encoding = "none" *) state_t state;
    logic [CW-1:0] cnt;

    // Clock gate: the kit's latch-based cell. Its latch is transparent while CLK is low, so
    // GCLK never carries a shortened pulse from EN changing while CLK is high. While EN is
    // low no flop sees a clock edge, which keeps the power-down current to leakage.
    sg13g2_lgcp_1 u_cg (.GCLK(gclk), .CLK(clk), .GATE(en));

    // Reset synchroniser: EN low resets both flops at once (asynchronous assert); EN high
    // is released through two flops, so that the state flops leave reset one clock period
    // after any metastability of the first flop (EN is asynchronous to CLK). A short GCLK
    // pulse from EN rising close to a CLK edge can only reach the first flop, whose D is
    // the constant 1 and whose output the second flop resamples.
    always_ff @(posedge gclk or negedge en) begin
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end
    assign rst_n = sync[1];

`ifdef PERWAKE_COSIM
    // Only in the d_cosim build (make seq defines PERWAKE_COSIM for build/seq/perwake_seq.vvp;
    // synthesis does not, and a reset test must not). ngspice's Icarus shim sets every input
    // to 0 before any process waits on it, so EN's power-up X->0 edge is lost and the flops
    // would stay X until the first gated clock edge, which the dac_bridge outputs as VDDL/2.
    // In silicon EN low holds the flops in reset at every instant; these power-up values are
    // what that reset gives.
    initial begin
        sync  = 2'b00;
        state = OFF;
        cnt   = '0;
    end
`endif

    // State and counter. The counter runs from N-1 down to 0 in each timed state; the state
    // moves on when it reads 0, so each timed state lasts exactly N clocks. A down-counter
    // ends each state on the same all-zero test, whatever N is.
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            cnt   <= '0;
        end else begin
            case (state)
                OFF: begin
                    state <= CHARGE;
                    cnt   <= CW'(N_FC - 1);
                end
                CHARGE: begin
                    if (cnt == '0) begin
                        state <= BIAS;
                        cnt   <= CW'(N_BIAS - 1);
                    end else begin
                        cnt <= cnt - 1'b1;
                    end
                end
                BIAS: begin
                    if (cnt == '0) begin
                        state <= ON;
                        cnt   <= CW'(N_SETTLE - 1);
                    end else begin
                        cnt <= cnt - 1'b1;
                    end
                end
                ON: begin
                    if (cnt == '0) state <= READY;
                    else           cnt   <= cnt - 1'b1;
                end
                READY: ;  // hold; the counter rests at 0
                // An illegal code (none is reachable) restarts the sequence from OFF.
                default: begin
                    state <= OFF;
                    cnt   <= '0;
                end
            endcase
        end
    end

    assign {fc_en, bias_en, out_en, ready} = state;

endmodule
