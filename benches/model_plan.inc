* model bench plan, read by its decks (.include) and by the model (python3 -m perwake.model).
* The carrier and the 50 ohm source of the pa bench. The model's own runs hold the bias lines with
* ideal sources at the operating point, so that no bias filter has to settle in them.
.param model_f0=2.44e9 model_rs=50
* AC runs of the driver and power-stage fixtures, and the band over which the node equations'
* physical forms are fitted: 2.38 to 2.50 GHz in 10 MHz steps, the 2.40-2.48 GHz band and 20 MHz
* each side. Fitted over 2.2 to 2.7 GHz (tt, the cut with a 2 pF input block), the forms G + j w C of
* Y_A and Y_B missed by about 1% (node A's shunt is AC-coupled: its conductance and capacitance move
* with frequency), and the composed gate voltage by 0.27 dB and 2.4 deg at the ends. With the coils'
* pi models and the package, 2.36 to 2.52 GHz left the composed v_A 3.3% off at fast_cold (the fits'
* bound is 3%), 2.38 to 2.50 GHz 2.8% (Perwake design failures, note 28).
.param model_ac_f1=2.38e9 model_ac_f2=2.50e9 model_ac_n=13
* Records across the band (gain, oP1dB, imbalance), computed by the model.
.param model_band_f1=2.40e9 model_band_f2=2.48e9 model_band_n=9
* Largest transient step, as in the pa deck (10 ps, 1/41 of a period): at 20 ps the driver
* fixture's gate phasor at -20 dBm read 4 deg and 0.1 dB off its AC run, at 10 ps 1 deg and 0.035 dB
* (tt, the cut with a 2 pF input block).
.param model_dt=10e-12
* Driver fixture: eight available-power levels (dBm) from the 50 ohm source, each held model_drv_tstep
* after a raised-cosine transition of model_drv_tramp, read over the last model_drv_twin of its
* step. The chain compresses near -5 dBm input, so the levels are 2 dB apart from -9 to -1 dBm.
* Settling: when the level rises, the driver stack's DC level falls (by 55 mV at -1 dBm in the pa
* run, tt), and the DC blocks into the power-stage gates recharge through the gates' 2.5 kohm bias
* resistors. In this fixture (tt, the cut with a 2 pF input block) the gate amplitude was within 0.01 dB of its value 23 ns after the
* transition from 12 ns on (-1 and 1 dBm; 0.03 dB at 7 ns), so each level is read 12 to 16 ns after
* it; steps of 6 ns read it 0.05 to 0.1 dB high at the top levels.
.param model_drv_t0=1e-9 model_drv_tstep=16e-9 model_drv_tramp=1e-9 model_drv_twin=4e-9 model_drv_n=8
.param model_drv_lvl1=-20 model_drv_lvl2=-12 model_drv_lvl3=-9 model_drv_lvl4=-7 model_drv_lvl5=-5
.param model_drv_lvl6=-3 model_drv_lvl7=-1 model_drv_lvl8=1
* Power-stage fixture: ten peak EMF amplitudes (V) of each antiphase gate source, stepped as above.
* The gates load the sources through the driver's output resistance, so the differential gate
* amplitude is a fraction of the EMF: at fast_cold 2.8 V of EMF gave 1.23 V, short of the 1.29 V
* that the chain reaches at the pa plan's top level, 0 dBm (CI of 5d3703e lost the model's
* compression rows there), so the top step is 3.6 V. The
* sources hold the gates' DC level through about 200 ohm, so short steps settle: 6 ns and 16 ns
* steps gave the same compression within 0.004 dB (scratch runs, tt, the cut with a 2 pF input block).
.param model_ps_t0=1e-9 model_ps_tstep=6e-9 model_ps_tramp=1e-9 model_ps_twin=2.5e-9 model_ps_n=10
.param model_ps_v1=0.02 model_ps_v2=0.2 model_ps_v3=0.35 model_ps_v4=0.5 model_ps_v5=0.65
.param model_ps_v6=0.8 model_ps_v7=1.0 model_ps_v8=1.4 model_ps_v9=2.0 model_ps_v10=3.6
* The chain's compression is searched on a grid of available input power of this step (dB).
.param model_grid_db=0.05
* RF chain, run (d): the pa bench's levels (benches/pa_plan.inc), each held model_chain_tstep after a
* raised-cosine transition of model_chain_tramp and read over the last model_chain_twin, as the
* driver fixture (the same DC blocks recharge through the same 2.5 kohm: within 0.01 dB 12 ns after
* a step). Eight levels take 129 ns, against the pa deck's 365 ns for its filtered bias lines.
.param model_chain_t0=1e-9 model_chain_tstep=16e-9 model_chain_tramp=1e-9 model_chain_twin=4e-9
