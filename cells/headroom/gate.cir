* three-level FSCL gate, its shifters, a driving buffer and the bias diodes
* device wrappers nch and pch come from the candidate file (hv.cir or lv.cir)

.subckt stage y yn vdd vss vbp
xqp1 y vbp vdd vdd pch w={qp_w} l={qp_l} ng={qp_ng}
xqp2 yn vbp vdd vdd pch w={qp_w} l={qp_l} ng={qp_ng}
xqb1 vss vss y vdd pch w={qb_w} l={qb_l} ng={qb_ng}
xqb2 vss vss yn vdd pch w={qb_w} l={qb_l} ng={qb_ng}
.ends

.subckt buf a an y yn vdd vss vbp vbn
xout y yn vdd vss vbp stage
xm1a yn a n1 vss nch w={pair_w} l={pair_l} ng={pair_ng}
xm1b y an n1 vss nch w={pair_w} l={pair_l} ng={pair_ng}
xtail n1 vbn vss vss nch w={tail_w} l={tail_l} ng={tail_ng}
.ends

* Y = A & B & C, with B from second-level taps and C from third-level taps
.subckt gate3 a an b bn c cn y yn vdd vss vbp vbn
xout y yn vdd vss vbp stage
xm1a yn a n1 vss nch w={pair_w} l={pair_l} ng={pair_ng}
xm1b y an n1 vss nch w={pair_w} l={pair_l} ng={pair_ng}
xm2a n1 b n2 vss nch w={pair_w} l={pair_l} ng={pair_ng}
xm2b y bn n2 vss nch w={pair_w} l={pair_l} ng={pair_ng}
xm3a n2 c n3 vss nch w={pair_w} l={pair_l} ng={pair_ng}
xm3b y cn n3 vss nch w={pair_w} l={pair_l} ng={pair_ng}
xtail n3 vbn vss vss nch w={tail_w} l={tail_l} ng={tail_ng}
.ends

* second-level shifter, t2 feeds a second-level pair
.subckt shift2 in t2 t3 vdd vss vbp vbn
xfeed t2 vbp vdd vdd pch w={feed_w} l={feed_l} ng={feed_ng}
xdiode t2 t2 t3 vss nch w={diode_w} l={diode_l} ng={diode_ng}
xfollower vdd in t3 vss nch w={follower_w} l={follower_l} ng={follower_ng}
xsink t3 vbn vss vss nch w={sink_w} l={sink_l} ng={sink_ng}
.ends

* third-level shifter, t3 feeds a third-level pair
.subckt shift3 in t3 vdd vss vbn
xfollower vdd in t3 vss nch w={follower_w} l={follower_l} ng={follower_ng}
xsink t3 vbn vss vss nch w={third_sink_w} l={third_sink_l} ng={third_sink_ng}
.ends

vdd vdd 0 {vdd}

* bias diodes from ideal reference currents
iee vdd vbn dc {iee}
xbn vbn vbn 0 0 nch w={tail_w} l={tail_l} ng={tail_ng}
isup vbp 0 dc {isup}
xbp vbp vbp vdd vdd pch w={qp_w} l={qp_l} ng={qp_ng}

* d0 is driven hard from the rails, so d1 (a buffer driven by a buffer) gives the levels
xd0 vdd 0 d0y d0yn vdd 0 vbp vbn buf
xd1 d0y d0yn vh vl vdd 0 vbp vbn buf

xsb vh b2 b3 vdd 0 vbp vbn shift2
xsbn vl bn2 bn3 vdd 0 vbp vbn shift2
xsc vh c3 vdd 0 vbn shift3
xscn vl cn3 vdd 0 vbn shift3

* g1 has A high (Y high), g2 has A low (Y low), both with B and C high
xg1 vh vl b2 bn2 c3 cn3 g1y g1yn vdd 0 vbp vbn gate3
xg2 vl vh b2 bn2 c3 cn3 g2y g2yn vdd 0 vbp vbn gate3
