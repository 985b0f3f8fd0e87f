pdk sky130A
vdd 1.8
