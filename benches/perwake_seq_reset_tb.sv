// Reset test of the Perwake sequencer's synthesised netlist (scripts/synth_seq.tcl, default parameters)
// with the kit's cell models (sg13g2_stdcell.v, sg13g2_udp.v). Run by benches/logic.sh.
//
// Nothing in the netlist or the cell models is given an initial value, so every flop starts X; the
// bench drives only CLK and EN. EN is low from 0 ns with the 50 MHz clock running (rising edges at
// 10 + 20k ns); from 20 ns, once EN has been low for a clock period, the four outputs are sampled every
// 1 ns (half-way between the grid's nanoseconds, never on an edge) to 600 ns: through a whole wake (EN
// high from 192 ns, 2 ns after a rising edge, to 512 ns: 16 clocks, READY from 390 ns at the default
// counts) and the power-down after it. It prints "reset_unknowns = N", N being the samples at which an
// output was X or Z, each output at each sample counted once, and the first unknown of each output.

`timescale 1ns/1ps

module perwake_seq_reset_tb;

    reg  clk;
    reg  en;
    wire fc_en, bias_en, out_en, ready;
    wire [3:0] word = {fc_en, bias_en, out_en, ready};

    perwake_seq dut (.clk(clk), .en(en), .fc_en(fc_en), .bias_en(bias_en), .out_en(out_en), .ready(ready));

    initial begin
        clk = 1'b0;
        forever #10.0 clk = ~clk;
    end

    initial begin
        en = 1'b0;
        #192.0 en = 1'b1;    // 2 ns after the rising edge at 190 ns
        #320.0 en = 1'b0;    // at 512 ns: 16 clocks of wake, then a power-down
    end

    integer  unknowns = 0;
    integer  samples  = 0;
    integer  b;
    realtime first_x [0:3];
    realtime t_ready = -1.0;
    reg [8*8-1:0] names [0:3];

    initial begin
        names[0] = "ready"; names[1] = "out_en"; names[2] = "bias_en"; names[3] = "fc_en";
        for (b = 0; b < 4; b = b + 1) first_x[b] = -1.0;
        #20.5;
        while ($realtime < 600.0) begin
            samples = samples + 1;
            for (b = 0; b < 4; b = b + 1)
                if (word[b] === 1'bx || word[b] === 1'bz) begin
                    unknowns = unknowns + 1;
                    if (first_x[b] < 0.0) first_x[b] = $realtime;
                end
            if (t_ready < 0.0 && ready === 1'b1) t_ready = $realtime;
            #1.0;
        end
        for (b = 3; b >= 0; b = b - 1)
            if (first_x[b] >= 0.0)
                $display("UNKNOWN: %0s first X or Z at %0.1f ns", names[b], first_x[b]);
        $display("reset test: %0d samples of 4 outputs from 20.5 to %0.1f ns; EN high from 192 to 512 ns; READY first seen at %0.1f ns (-1: never)",
                 samples, $realtime - 1.0, t_ready);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
