* sg13_lv candidate

.subckt nch d g s b w=1u l=1u ng=1
xm d g s b sg13_lv_nmos w={w} l={l} ng={ng}
.ends

.subckt pch d g s b w=1u l=1u ng=1
xm d g s b sg13_lv_pmos w={w} l={l} ng={ng}
.ends

.control
set candidate = lv
set mn = nsg13_lv_nmos
set mp = nsg13_lv_pmos
.endc
