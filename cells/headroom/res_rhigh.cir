* shifter resistor as rhigh

.subckt res a b sub w=1u l=1u
xr a b sub rhigh w={w} l={l}
.ends
