* Perwake stress probes (a bench file, not IP): the voltage between each pair of terminals of every hv
* device of the RF path, read between the device's own terminals, for the pa, top and wake benches.
*
* Each output st_<device>_<kind> (kind ds: drain-source, gs: gate-source, gd: gate-drain) is a
* unit-gain voltage-controlled source between two of the device's nodes, referred to node 0; it draws
* no current from the circuit. Devices (perwake.pa.STRESS_GROUPS): the driver's NMOS mn (drain LB,
* gate G, source VSS) and PMOS mp (drain LA, gate LB, source S), the power stage's common-source pair
* m1, m2 (drains SP, SN, gates GP, GN, sources VSSPA), its cascodes m3, m4 (drains DP, DN, gates CGP,
* CGN, sources SP, SN), the gate clamps mcp, mcn (drains GP, GN, gate CLAMP, sources VSSPA) and the
* CLAMP inverter of the fast-charge block, ncl, pcl (drain CLAMP, gate OEN, sources VSS and VDD): it
* spans the die's supply in every state (CLAMP at VDD in power-down), so it reads what every device
* across the rail sees when the supply rings.
* A deck instantiates it with the macro's inner nodes and saves the st_* nodes.
.subckt stress_probes VSS VSSPA G LB LA S GP GN SP SN DP DN CGP CGN CLAMP VDD OEN
+ st_mn_ds st_mn_gs st_mn_gd st_mp_ds st_mp_gs st_mp_gd
+ st_m1_ds st_m2_ds st_m1_gs st_m2_gs st_m1_gd st_m2_gd
+ st_m3_ds st_m4_ds st_m3_gs st_m4_gs st_m3_gd st_m4_gd
+ st_mcp_ds st_mcn_ds st_mcp_gs st_mcn_gs st_mcp_gd st_mcn_gd
+ st_ncl_ds st_pcl_ds st_ncl_gs st_pcl_gs st_ncl_gd st_pcl_gd
Emn_ds st_mn_ds 0 LB VSS 1
Emn_gs st_mn_gs 0 G VSS 1
Emn_gd st_mn_gd 0 G LB 1
Emp_ds st_mp_ds 0 S LA 1
Emp_gs st_mp_gs 0 S LB 1
Emp_gd st_mp_gd 0 LB LA 1
Em1_ds st_m1_ds 0 SP VSSPA 1
Em2_ds st_m2_ds 0 SN VSSPA 1
Em1_gs st_m1_gs 0 GP VSSPA 1
Em2_gs st_m2_gs 0 GN VSSPA 1
Em1_gd st_m1_gd 0 GP SP 1
Em2_gd st_m2_gd 0 GN SN 1
Em3_ds st_m3_ds 0 DP SP 1
Em4_ds st_m4_ds 0 DN SN 1
Em3_gs st_m3_gs 0 CGP SP 1
Em4_gs st_m4_gs 0 CGN SN 1
Em3_gd st_m3_gd 0 CGP DP 1
Em4_gd st_m4_gd 0 CGN DN 1
Emcp_ds st_mcp_ds 0 GP VSSPA 1
Emcn_ds st_mcn_ds 0 GN VSSPA 1
Emcp_gs st_mcp_gs 0 CLAMP VSSPA 1
Emcn_gs st_mcn_gs 0 CLAMP VSSPA 1
Emcp_gd st_mcp_gd 0 CLAMP GP 1
Emcn_gd st_mcn_gd 0 CLAMP GN 1
Encl_ds st_ncl_ds 0 CLAMP VSS 1
Epcl_ds st_pcl_ds 0 VDD CLAMP 1
Encl_gs st_ncl_gs 0 OEN VSS 1
Epcl_gs st_pcl_gs 0 VDD OEN 1
Encl_gd st_ncl_gd 0 OEN CLAMP 1
Epcl_gd st_pcl_gd 0 OEN CLAMP 1
.ends stress_probes
