sadtrim unit_schematic: array schematic, unit-cell current at codes 0, 1 and 255, one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vref=0.5 trim=16
.include unit_core.spice
.end
