pdk sky130A
limits signoff/bpamp_sky130.limits.toml
vdd 1.8
vdd 1.9
