* Perwake coils: physical pi models computed from spiral geometry (the kit has no inductor model).
*
* What is modelled. Each winding is a pi: series L (the current-sheet expression) and series R, the
* winding capacitance across it (energy-equivalent inter-turn sidewall capacitance plus the crossing
* and lead overlaps), and at both ends an oxide capacitance in series with the substrate,
* R_sub || C_sub, to VSS (the substrate). The transformer also has its primary-to-secondary overlap
* capacitance. Every value below is computed in this file from a stated geometry and the kit's
* stack; nothing is measured or field-solved: no EM solver (openEMS, Palace) is installed on this
* machine. The coils' own capacitances are not absorbed by anything: they add to the tank's and the
* transformer's tuning capacitance, and the tank and the transformer's tuning caps must be re-fitted
* to them.
*
* Shape. The kit's inductor PCells (inductor2; inductor3 with a centre tap) draw a symmetric octagonal
* spiral on TopMetal2: nt concentric regular octagonal rings (nt a whole number, 1 or more for
* inductor2, 2 or more for inductor3), width w, space s, inner diameter d across flats, the two halves
* of each ring joined to the next ring by crossings (one a ring pair, on alternate sides) whose
* underpass is TopMetal1 through TopVia2; the ports sit on the innermost ring and leave on TopMetal1
* under the outer rings (for nt = 1 on TopMetal2); the centre tap (inductor3) is the middle of the
* outermost ring. Outer diameter across flats dout = d + 2 nt w + 2 (nt - 1) s (the PCell adds one
* 10 nm grid step to each space). Drawn with KLayout (inductor2 for nt = 1 to 5, inductor3 for 2 and
* 4): each crossing and each lead-under-ring overlap of TopMetal1 and TopMetal2 is w x w, with nt - 1
* crossings and 2 (nt - 1) lead overlaps (the via landings, same net on both layers, aside).
*
* Stack (the kit's stack description: SG13G2 process specification, section 2.16 "Layer Thickness
* Values" and Fig. 1.1.1 "SG13 process cross-section"; the kit's KLayout cross-section script for EM
* work stacks the same thicknesses; the kit's parasitic-extraction technology file puts TopMetal2
* 0.40 um higher, 11.63 um, which would lower C_ox by 3.4%): oxide eps_r 4.1; TopMetal2 3.0 um
* thick, its bottom 11.23 um above the silicon (STI 0.40 + ILD0 0.64 + Metal1 0.42 + 4 x (0.54 +
* 0.49) + TopMetal1-Metal5 0.85 + TopMetal1 2.00 + TopMetal2-TopMetal1 2.80); TopMetal1 2.0 um thick,
* 6.43 um above the silicon; Metal5 top 0.85 um below TopMetal1. Parallel plates give 12.96 aF/um2
* TopMetal2-TopMetal1 and 42.7 aF/um2 TopMetal1-Metal5 (the specification's section 2.17 "Parasitic
* Capacitances": 13 and 42.5).
* Substrate resistivity 50 ohm cm (specification section 2.13, RSBLK, 37.5 to 62.5); the PCells draw a
* PWell block under the coil, so the coil sits over this bulk resistivity. Silicon eps_r 11.9 (a
* material constant; the kit's documents here do not give it). Sheet resistance TopMetal2 11 mohm/sq,
* TopMetal1 18 mohm/sq (section 2.13), for the metal-loss estimates only.
*
* Formulas (each .param below gives its number at the default geometry):
*   L       current-sheet expression (Mohan, Hershenson, Boyd, Lee, "Simple Accurate Expressions for
*           Planar Spiral Inductances", IEEE JSSC 1999), octagon: L = mu0 nt^2 davg c1/2 (ln(c2/rho)
*           + c3 rho + c4 rho^2), c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19, davg = (dout + din)/2,
*           rho = (dout - din)/(dout + din), dout and din across flats. Applied to the symmetric spiral
*           as to the plain one (its rings carry the same current).
*   C_w     energy-equivalent winding capacitance for a linear voltage along the winding (the
*           distributed capacitances' energy put on one capacitor across the ends, as in Zolfaghari,
*           Chan, Razavi, "Stacked Inductors and Transformers in CMOS Technology", IEEE JSSC 2001).
*           In the symmetric spiral the rings j and j + 1 (0 innermost) differ by (nt - 1 - j)/nt of
*           the winding voltage all along, and so do the two paths at their crossing; the lead of LA
*           (LB) passes under ring j at j/(2 nt) (j even) or (2 nt - 1 - j)/(2 nt) (j odd). With
*           m = nt - 1 - j: sidewalls eps t/s x perimeter of the gap, perimeter 8 (sqrt 2 - 1) x
*           (dout + s - 2 m (w + s)); crossings and leads eps w^2/h. Summed in closed form:
*           C_side = eps t/s 8(sqrt2 - 1) [(dout + s) S2(nt-1) - 2 (w + s) S3(nt-1)] / nt^2,
*           C_cross = eps w^2/h S2(nt-1)/nt^2,
*           C_lead = 2 eps w^2/h [S2(ke) + S2(nt-1) - S2(nt-1-ko)]/nt^2,
*           S2(n) = n(n+1)(2n+1)/6, S3(n) = (n(n+1)/2)^2, ke = floor((nt-1)/2), ko = floor(nt/2).
*           Parallel plates only: fringing is not counted (a lower estimate); cw_scale (default 1)
*           scales it, for benches at 0.7 and 1.3 of the model.
*   C_ox    eps_ox / h x metal area (length 8 (sqrt 2 - 1) nt davg times w), half at each end.
*   R_sub, C_sub  the substrate under the coil as a disc electrode of the octagon's area
*           (radius a = dout sqrt(2 (sqrt 2 - 1)/pi)) on a half-space of silicon returned far away:
*           R = rho/(4 a) (the disc's spreading resistance), C = 4 eps_si a (the same field's
*           capacitance, R C = rho eps_si = 52.7 ps, 3.0 GHz). Shared between the ends in proportion
*           to their oxide capacitance (half each for one winding), each end's branch 1/f of R and f
*           of C.
*   R       sized so that the winding's Q = Im Z / Re Z at f0 = 2.44 GHz, with all of the above, is the
*           specification's: with Y = 1/(R + j w L) + j w C_across + G + j B (G + j B the end branches
*           as the port sees them), Q = Q0 gives a R^2 + Q0 R + a w^2 L^2 - w L = 0, a = w C_across + B
*           + Q0 G, so R = (-Q0 + sqrt(Q0^2 - 4 a (a w^2 L^2 - w L)))/(2 a). The transformer's windings
*           add the other, open winding reflected through M = k sqrt(Lp Ls) (one substitution, which
*           this model's bench matches within 0.01 of Q; benches/coils.sp).
*
* Above and below the carrier. R is one constant: the series branch's own loss does not grow with
* frequency (the real coil's skin and proximity losses do, above a few hundred MHz). Q is set only at
* 2.44 GHz; away from it the substrate branches and the capacitances shape it. Computed from this
* model: the tank coil's Q is 6.1 at 1 GHz, 10.7 at 2 GHz, 12 at 2.44 GHz, 13.2 at 3.5 GHz, 12.5 at
* 4.5 GHz and 0 at its self-resonance, 9.31 GHz; the primary's 5.0, 8.9, 10, 10.0, 5.4 and the
* secondary's 4.3, 8.4, 10, 11.6, 5.9 at the same frequencies (both resonate near 5.1 GHz). The old
* series-R model's Q rose as w L / R for ever; this one falls to zero at the self-resonance and is
* capacitive above it.
*
* Is the specified Q reachable by the drawn metal? The metal's own resistance estimate at 2.44 GHz
* (sheet resistance x squares, and the skin-depth estimate of Yue and Wong, "Physical Modeling of
* Spiral Inductors on Silicon", IEEE Trans. Electron Devices 2000, R_ac = rho l / (w delta
* (1 - exp(-t/delta))), delta = 1.85 um for TopMetal2 and 1.93 um for TopMetal1) is given beside each
* R below. Where it exceeds R, the specified Q is more than this geometry's metal and substrate would
* give, by this estimate; the one-sided skin formula is the pessimistic end of the estimates.

* Physical constants and the kit's stack (numbers and sources in the header).
* The winding capacitances' scale that the analog top (ip/perwake_rf.sp) passes to both coils: 1 in
* every sign-off run; the recorded sweep "make coilcap" sets it to 0.7 and 1.3.
.param coil_cw_scale = 1
.param coil_mu0 = 1.25663706e-6                 $ H/m
.param coil_eps0 = 8.8541878e-12                $ F/m
.param coil_w0 = {2*3.14159265358979*2.44e9}    $ rad/s at f0 = 2.44 GHz: 1.5331e10
.param coil_eox = {4.1*coil_eps0}               $ oxide eps_r 4.1: 3.630e-11 F/m
.param coil_esi = {11.9*coil_eps0}              $ silicon eps_r 11.9: 1.0536e-10 F/m
.param coil_rho_sub = 0.5                       $ ohm m: 50 ohm cm
.param coil_t_tm2 = 3.0e-6                      $ TopMetal2 thickness
.param coil_t_tm1 = 2.0e-6                      $ TopMetal1 thickness
.param coil_h_tm2 = 11.23e-6                    $ silicon to TopMetal2's bottom
.param coil_h_tm1 = 6.43e-6                     $ silicon to TopMetal1's bottom
.param coil_h_tm21 = 2.8e-6                     $ TopMetal1 top to TopMetal2 bottom
.param coil_h_tm15 = 0.85e-6                    $ Metal5 top to TopMetal1 bottom

* Octagon (across flats D): perimeter 8 (sqrt 2 - 1) D = 3.3137 D, area 2 (sqrt 2 - 1) D^2
* = 0.82843 D^2.
.param coil_oct = {8*(sqrt(2)-1)}
.param coil_aoct = {2*(sqrt(2)-1)}

* The symmetric spiral (n rings, outer diameter d across flats, width w, space s), as the PCells
* draw it.
.func coil_din(n, d, w, s) {d - 2*n*w - 2*(n-1)*s}
.func coil_rho(n, d, w, s) {(d - coil_din(n, d, w, s))/(d + coil_din(n, d, w, s))}
.func coil_lcs(n, d, w, s) {coil_mu0*n*n*(d + coil_din(n, d, w, s))/2*1.07/2*(ln(2.29/coil_rho(n, d, w, s)) + 0.19*coil_rho(n, d, w, s)**2)}
.func coil_len(n, d, w, s) {coil_oct*n*(d + coil_din(n, d, w, s))/2}
.func coil_s2(n) {n*(n+1)*(2*n+1)/6}
.func coil_s3(n) {(n*(n+1)/2)**2}
.func coil_lead(n) {(coil_s2(floor((n-1)/2)) + coil_s2(n-1) - coil_s2(n-1-floor(n/2)))/(n*n)}
* winding capacitance: sidewalls (metal thickness t) + crossings and leads (w x w over h)
.func coil_cside(n, d, w, s, t) {coil_eox*t/s*coil_oct*((d + s)*coil_s2(n-1) - 2*(w + s)*coil_s3(n-1))/(n*n)}
.func coil_cover(n, w, h) {coil_eox*w*w/h*(coil_s2(n-1)/(n*n) + 2*coil_lead(n))}
* substrate disc of the octagon's area: radius, spreading resistance and capacitance
.func coil_adisc(d) {d*sqrt(coil_aoct/3.14159265358979)}
.func coil_rsub(d) {coil_rho_sub/(4*coil_adisc(d))}
.func coil_csub(d) {4*coil_esi*coil_adisc(d)}
* an end branch (C_ox in series with R_sub || C_sub) as an admittance G + j B at f0:
*   X_r = R/(1 + (w R C)^2), X_i = 1/(w C_ox) + w R^2 C/(1 + (w R C)^2),
*   G = X_r/(X_r^2 + X_i^2), B = X_i/(X_r^2 + X_i^2)
.func coil_xr(cox, r, c) {r/(1 + (coil_w0*r*c)**2)}
.func coil_xi(cox, r, c) {1/(coil_w0*cox) + coil_w0*r*r*c/(1 + (coil_w0*r*c)**2)}
.func coil_gend(cox, r, c) {coil_xr(cox, r, c)/(coil_xr(cox, r, c)**2 + coil_xi(cox, r, c)**2)}
.func coil_bend(cox, r, c) {coil_xi(cox, r, c)/(coil_xr(cox, r, c)**2 + coil_xi(cox, r, c)**2)}
* the series R for Q = q at f0 (header): a = w C_across + B + q G
.func coil_rq_a(q, l, a) {(-q + sqrt(q*q - 4*a*(a*coil_w0*coil_w0*l*l - coil_w0*l)))/(2*a)}
.func coil_rq(q, l, cw, g, b) {coil_rq_a(q, l, coil_w0*cw + b + q*g)}
* a loop R + j w L closed by G + j (B + w C) reflected through (w M)^2: real and imaginary parts
.func coil_bt(cw, g, b) {b + coil_w0*cw}
.func coil_zlr(r, cw, g, b) {r + g/(g*g + coil_bt(cw, g, b)**2)}
.func coil_zli(l, cw, g, b) {coil_w0*l - coil_bt(cw, g, b)/(g*g + coil_bt(cw, g, b)**2)}
.func coil_rrefl(wm2, r, l, cw, g, b) {wm2*coil_zlr(r, cw, g, b)/(coil_zlr(r, cw, g, b)**2 + coil_zli(l, cw, g, b)**2)}
.func coil_xrefl(wm2, r, l, cw, g, b) {-wm2*coil_zli(l, cw, g, b)/(coil_zlr(r, cw, g, b)**2 + coil_zli(l, cw, g, b)**2)}

* coil_tank LA LB VSS: the driver's tank coil between the PMOS drain (LA) and the NMOS drain (LB), Q 12
* at 2.44 GHz; VSS is the substrate. The kit's inductor2 PCell on TopMetal2. Instance parameters: nt
* (whole rings), dout, w, s re-size it (`Xt LA LB VSS coil_tank nt=4 dout=250u`), cw_scale scales the
* winding capacitance, q the Q at f0. The PCell enlarges an inner diameter below its minimum
* (inductor_minD of the kit's PCell code: 75.3 um for 2 rings, 124.0 um for 3 or more at w 8 um,
* s 2.1 um), so a re-size keeps din = dout - 2 nt w - 2 (nt - 1) s above it.
* Default geometry, the tank's re-fit to the rated-length devices: 4 rings, 333 um, 8 um wide, 4 um
* apart. Its own capacitance counts in the tank: 8.44 nH resonates at 2.44 GHz with 0.504 pF, which
* the winding's 23.9 fF, C_t (18 fF), half of node A's and B's loads and the end branches make up (the
* balance fitted at tt on the extracted driver and power stage, scratch .ac runs; Perwake design
* failures, note 38). 4 um of space instead of the PCell's 2.1 um halves the sidewall
* capacitance per nH, and with it the detuning that the winding capacitance's uncertainty brings.
* din 245 um, above the PCell's 124 um.
.subckt coil_tank LA LB VSS nt=4 dout=333u w=8u s=4u cw_scale=1 q=12
* din = dout - 2 nt w - 2 (nt - 1) s = 245.0 um; rho = 0.1522; davg = 289.0 um
.param din = {coil_din(nt, dout, w, s)}
* L = mu0 nt^2 davg 1.07/2 (ln(2.29/rho) + 0.19 rho^2) = 8.44 nH
.param lt = {coil_lcs(nt, dout, w, s)}
* C_w = C_side + C_cross + C_lead: eps 3u/4u 3.3137 ((dout + s) 14 - 2 (w + s) 36)/16 = 21.73 fF;
*   eps (8u)^2/2.8u = 0.830 fF an overlap, x 14/16 crossings = 0.73 fF, leads 1.45 fF;
*   C_w = 23.91 fF (x cw_scale)
.param cw = {cw_scale*(coil_cside(nt, dout, w, s, coil_t_tm2) + coil_cover(nt, w, coil_h_tm21))}
* metal length 3.3137 nt davg = 3.831 mm; area x w = 30645 um2; C_ox = eps_ox area / 11.23 um
*   = 99.1 fF, 49.5 fF at each end
.param coxe = {coil_eox*coil_len(nt, dout, w, s)*w/coil_h_tm2/2}
* disc radius a = 0.5135 dout = 171.0 um: R_sub = rho/(4 a) = 731 ohm, C_sub = 4 eps_si a = 72.1 fF;
*   each end 2 R_sub = 1462 ohm, C_sub/2 = 36.0 fF
.param rse = {2*coil_rsub(dout)}
.param cse = {coil_csub(dout)/2}
* Differential port: the two end branches in series, G + j B = half of one end's admittance,
*   0.090 mS + j 0.207 mS; R for Q 12 = 8.46 ohm (w L / Q alone would be 10.78 ohm). Metal estimate:
*   R_dc = 11 mohm x 3.831 mm / 8 um = 5.27 ohm, R_ac = 10.64 ohm (above R: with R_ac in its place
*   this model gives Q 9.8, with R_dc 17.7). Self-resonance 9.31 GHz (10.47 and 8.47 GHz at 0.7 and
*   1.3 of C_w).
.param rt = {coil_rq(q, lt, cw, coil_gend(coxe, rse, cse)/2, coil_bend(coxe, rse, cse)/2)}
L1 LA 1 {lt}
R1 1 LB {rt}
Cw LA LB {cw}
Coxa LA 2 {coxe}
Rsa 2 VSS {rse}
Csa 2 VSS {cse}
Coxb LB 3 {coxe}
Rsb 3 VSS {rse}
Csb 3 VSS {cse}
.ends coil_tank

* coil_xfmr DP DN CT RFOUT RFGND VSS: the output transformer, Q 10 on each winding, coupling k = 0.75
* (the specification's assumption, kept; this file does not compute k: a filament estimate run while
* choosing the geometry, coaxial circles of the rings' perimeters with Neumann's mutual inductance,
* gave about 0.9 for it). Primary DP-CT-DN, centre tap CT to VDD; secondary RFOUT-RFGND, RFGND its
* cold end; VSS the substrate.
*
* Geometry: stacked windings, the project's own drawn cell (the kit's PCells draw single spirals only).
*   Primary on TopMetal2: the inductor3 shape, 6 rings (even, so that the centre tap is the middle of
*   the outer ring, where inductor3 draws it), dout 294 um, w 6 um, s 5 um.
*   Secondary on TopMetal1 under it: the same symmetric shape with 2 rings, dout 294 um, each ring as
*   wide as three primary rings and the two spaces between them (ws = 3 wp + 2 sp = 28 um), its space
*   under the primary's middle space (ss = sp = 5 um); its crossing and leads on Metal5. The secondary
*   covers the primary's band, so every primary ring lies over secondary metal: the overlap is the
*   primary's whole metal area, and the secondary screens the primary from the substrate.
*   Where the primary's crossings and leads would need TopMetal1 the drawn cell must take them under
*   the secondary (Metal5) or notch the secondary; their capacitance here is the PCell's
*   TopMetal2-over-TopMetal1 overlap.
* Primary: two halves lh, coupled kh = 0.5 to each other (an assumption for the interleaved halves of
*   a symmetric spiral, as before), so that the current-sheet Lp = 2 lh (1 + kh); each half couples
*   to the secondary with ks = k sqrt((1 + kh)/2), which gives the whole primary k to the secondary.
* Ends: the primary's pi halves put a quarter of its end capacitance at DP and DN and half at CT; the
*   secondary half at each end. The overlap capacitance C_ps is split the same way on both sides: C_ps
*   x (1/4, 1/2, 1/4) x (1/2, 1/2) between (DP, CT, DN) and (RFOUT, RFGND). For a differential primary
*   with the secondary near 0 this puts C_ps/8 across DP-DN, and C_ps/2 from RFOUT to the primary; a
*   distributed estimate with uncorrelated linear potentials gives 2/3 of each (C_ps/12, C_ps/3), so
*   the split errs towards more capacitance. cps_scale scales C_ps.
.subckt coil_xfmr DP DN CT RFOUT RFGND VSS cw_scale=1 cps_scale=1 q=10 k=0.75 kh=0.5
.param ntp = 6
.param doutp = 294u
.param wp = 6u
.param sp = 5u
.param nts = 2
.param douts = {doutp}
.param ws = {3*wp + 2*sp}                       $ 28 um
.param ss = {sp}                                $ 5 um
* Primary: din 172 um, rho 0.2618, Lp = 12.30 nH, lh = Lp/(2 (1 + kh)) = 4.10 nH
.param lp = {coil_lcs(ntp, doutp, wp, sp)}
.param lh = {lp/(2*(1 + kh))}
* Secondary: din = 294 - 4 x 28 - 2 x 5 = 172 um, rho 0.2618, Ls = 1.367 nH
.param ls = {coil_lcs(nts, douts, ws, ss)}
.param ks = {k*sqrt((1 + kh)/2)}                $ 0.6495
* Primary C_w: sidewalls eps 3u/5u 3.3137 ((294u + 5u) 55 - 2 (11u) 225)/36 = 23.05 fF, crossings
*   eps (6u)^2/2.8u x 55/36 = 0.71 fF, leads 1.43 fF: 25.19 fF (x cw_scale)
.param cwp = {cw_scale*(coil_cside(ntp, doutp, wp, sp, coil_t_tm2) + coil_cover(ntp, wp, coil_h_tm21))}
* Secondary C_w: sidewall eps 2u/5u 3.3137 (294u + 5u - 66u)/4 = 2.80 fF; crossing and leads on Metal5,
*   eps (28u)^2/0.85u = 33.48 fF an overlap, x (1/4 + 2 x 1/4) = 25.11 fF: 27.92 fF (x cw_scale)
.param cws = {cw_scale*(coil_cside(nts, douts, ws, ss, coil_t_tm1) + coil_cover(nts, ws, coil_h_tm15))}
* Overlap: the primary's metal, 3.3137 x 6 x 233 um x 6 um = 27795 um2, over TopMetal1 2.8 um below:
*   C_ps = 12.96 aF/um2 x 27795 um2 = 360.4 fF (x cps_scale)
.param aov = {coil_len(ntp, doutp, wp, sp)*wp}
.param cps = {cps_scale*coil_eox*aov/coil_h_tm21}
* Oxide: the primary's area not over the secondary (none here; floored at 1 um2 so that the branch
*   stays defined): 3.2 aF. The secondary's, 3.3137 x 2 x 233 um x 28 um = 43237 um2 at 6.43 um:
*   244.1 fF, half at each end.
.param coxp = {coil_eox*max(coil_len(ntp, doutp, wp, sp)*wp - aov, 1e-12)/coil_h_tm2}
.param coxs = {coil_eox*coil_len(nts, douts, ws, ss)*ws/coil_h_tm1}
* Substrate: disc of the 294 um octagon, R_sub = 828 ohm, C_sub = 63.6 fF, shared by oxide capacitance:
*   the primary's share fp = 1.3e-5, the secondary's fs = 1 - fp. Branches: DP and DN C_ox/4 with
*   R_sub/(fp/4) and C_sub fp/4, CT C_ox/2 with R_sub/(fp/2) and C_sub fp/2; RFOUT and RFGND 122.1 fF
*   with 1656 ohm and 31.8 fF.
.param rsub = {coil_rsub(max(doutp, douts))}
.param csub = {coil_csub(max(doutp, douts))}
.param fp = {coxp/(coxp + coxs)}
.param fs = {coxs/(coxp + coxs)}
* End branches at f0 as admittances (G, B): DP (and DN, as the primary's differential port sees each,
*   halved) and RFOUT
.param gdp = {coil_gend(coxp/4, rsub/(fp/4), csub*fp/4)}
.param bdp = {coil_bend(coxp/4, rsub/(fp/4), csub*fp/4)}
.param gso = {coil_gend(coxs/2, rsub/(fs/2), csub*fs/2)}
.param bso = {coil_bend(coxs/2, rsub/(fs/2), csub*fs/2)}
* R for Q 10, each winding measured with the other open (benches/coils.sp: primary DP-DN with CT and
*   the secondary floating; secondary at RFOUT with RFGND on VSS and the primary floating).
*   Across the primary's port: C_wp + C_ps/8, ends G + j B = (gdp + j bdp)/2; its open secondary loop is
*   closed by C_ws + C_ps/4 and the two end branches in series. At the secondary's port: C_ws + C_ps/4
*   (RFOUT to the floating primary, C_ps/2, in series with the primary to RFGND, C_ps/2) and the RFOUT
*   branch; its open primary loop is closed by C_wp + C_ps/8 and the DP, DN branches in series.
*   First each winding alone: Rp0 = 15.01 ohm, Rs0 = 1.837 ohm; then each with the other's loop,
*   (w M)^2 / (R_other0 + j w L_other + 1/(G + j B + j w C)), reflected into its series branch:
*   Rp = 14.83 ohm, Rs = 1.997 ohm.
.param wm2 = {(coil_w0*k)**2*lp*ls}
.param rp0 = {coil_rq(q, lp, cwp + cps/8, gdp/2, bdp/2)}
.param rs0 = {coil_rq(q, ls, cws + cps/4, gso, bso)}
.param rrp = {coil_rrefl(wm2, rs0, ls, cws + cps/4, gso/2, bso/2)}
.param xrp = {coil_xrefl(wm2, rs0, ls, cws + cps/4, gso/2, bso/2)}
.param rrs = {coil_rrefl(wm2, rp0, lp, cwp + cps/8, gdp/2, bdp/2)}
.param xrs = {coil_xrefl(wm2, rp0, lp, cwp + cps/8, gdp/2, bdp/2)}
* Metal estimate: primary R_dc = 11 mohm x 4.633 mm / 6 um = 8.49 ohm, R_ac = 17.16 ohm (above Rp:
*   with R_ac in its place this model gives the primary Q 8.7); secondary R_dc = 18 mohm x 1.544 mm /
*   28 um = 0.99 ohm, R_ac = 1.59 ohm (below Rs: Q 12.2 with it).
.param rp = {coil_rq(q, lp + xrp/coil_w0, cwp + cps/8, gdp/2, bdp/2) - rrp}
.param rs = {coil_rq(q, ls + xrs/coil_w0, cws + cps/4, gso, bso) - rrs}
L1 DP 1 {lh}
R1 1 CT {rp/2}
L2 CT 2 {lh}
R2 2 DN {rp/2}
L3 RFOUT 3 {ls}
R3 3 RFGND {rs}
K12 L1 L2 {kh}
K13 L1 L3 {ks}
K23 L2 L3 {ks}
Cwp DP DN {cwp}
Cws RFOUT RFGND {cws}
* primary ends (pi halves: 1/4, 1/2, 1/4)
Coxdp DP 4 {coxp/4}
Rsdp 4 VSS {rsub/(fp/4)}
Csdp 4 VSS {csub*fp/4}
Coxct CT 5 {coxp/2}
Rsct 5 VSS {rsub/(fp/2)}
Csct 5 VSS {csub*fp/2}
Coxdn DN 6 {coxp/4}
Rsdn 6 VSS {rsub/(fp/4)}
Csdn 6 VSS {csub*fp/4}
* secondary ends (1/2, 1/2)
Coxso RFOUT 7 {coxs/2}
Rsso 7 VSS {rsub/(fs/2)}
Csso 7 VSS {csub*fs/2}
Coxsg RFGND 8 {coxs/2}
Rssg 8 VSS {rsub/(fs/2)}
Cssg 8 VSS {csub*fs/2}
* primary to secondary overlap, C_ps x (1/4, 1/2, 1/4) x (1/2, 1/2): 45.0, 90.1, 45.0 fF to each end
Cps1 DP RFOUT {cps/8}
Cps2 DP RFGND {cps/8}
Cps3 CT RFOUT {cps/4}
Cps4 CT RFGND {cps/4}
Cps5 DN RFOUT {cps/8}
Cps6 DN RFGND {cps/8}
.ends coil_xfmr
