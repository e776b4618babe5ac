* SAMPLER AND DECOUPLING FOR THE DAC BENCHES OF signoff/cdac.toml
* Both are simulated as their schematics. The ports follow the .subckt comment lines
* of the xschem netlists, which leave the cards themselves at the top level.
.subckt bootstrap_switch VDD VSS TRACK VIN VINX TOP
.include build/xschem/bootstrap_switch.spice
.ends

.subckt ref_decap VSS VREF VCM
.include build/xschem/ref_decap.spice
.ends
