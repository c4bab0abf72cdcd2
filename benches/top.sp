* Perwake top bench: device stress at the rated maximum input alone (a short run)
*
* The pa deck (benches/pa_body.inc) with the top plan (benches/top_plan.inc): perwake_rf in its package,
* controls tied on, a 50 ohm source at -2 dBm and then 0 dBm, 50 ohm load; writes pa.raw.
* python3 -m perwake.post top reads it: every device's greatest drain-source, gate-source and
* gate-drain voltage over the 0 dBm step's window, read between the device's own terminals.
.include $ROOT/benches/top_plan.inc
.include $ROOT/benches/pa_body.inc
