* shifter resistor as rppd

.subckt res a b sub w=1u l=1u
xr a b sub rppd w={w} l={l}
.ends
