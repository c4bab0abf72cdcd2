* Perwake pa bench: compression, gate balance, PAE, AM-PM and device stress from a stepped tone
*
* perwake_rf in its package (benches/package.inc) with its controls tied on (BIAS_EN, OUT_EN at VDDL,
* FC_EN at VSS). A 2.44 GHz tone from a 50 ohm source on the board steps through the plan's eight
* available-power levels with raised-cosine transitions; RFOUT drives a 50 ohm load on the board.
* python3 -m perwake.post pa reads pa.raw: tone fits per level over whole periods, the 1 dB
* compression point interpolated between levels (never extrapolated), balance of GP/GN there and
* over every level, PAE, AM-PM, device voltages and the driver PMOS gate-drain margin.
.include $ROOT/benches/pa_plan.inc
.include $ROOT/benches/pa_body.inc
