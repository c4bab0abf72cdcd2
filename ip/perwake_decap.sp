* perwake_decap: on-die supply decoupling with its dampers (first cut, sizes to be fitted).
.subckt perwake_decap VDD VSS VSSPA
XCpa1 VDD VSSPA cap_cmim w=70u l=70u
XCpa2 VDD VSSPA cap_cmim w=70u l=70u
XCpad VDD DPA cap_cmim w=70u l=70u
XRpad DPA VSSPA VSS rsil w=5u l=7u
XCd1 VDD VSS cap_cmim w=70u l=70u
XCdd VDD DD cap_cmim w=70u l=70u
XRdd DD VSS VSS rsil w=5u l=7u
.ends perwake_decap
