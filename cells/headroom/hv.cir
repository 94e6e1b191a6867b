* sg13_hv candidate

.subckt nch d g s b w=1u l=1u ng=1
xm d g s b sg13_hv_nmos w={w} l={l} ng={ng}
.ends

.subckt pch d g s b w=1u l=1u ng=1
xm d g s b sg13_hv_pmos w={w} l={l} ng={ng}
.ends

.control
set candidate = hv
set mn = nsg13_hv_nmos
set mp = nsg13_hv_pmos
.endc
