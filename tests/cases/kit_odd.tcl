pdk sky130A
limits {signoff/bpamp_sky130.limits.toml
