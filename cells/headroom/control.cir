* operating point and the lines that the headroom program reads

.control
set num_threads=1
op

echo "headroom candidate=$candidate corner=$corner"

foreach dev xbn xd1.xm1a xd1.xm1b xd1.xtail xsb.xdiode xsb.xfollower xsb.xsink xsbn.xdiode xsbn.xfollower xsbn.xsink xsc.xfollower xsc.xsink xscn.xfollower xscn.xsink xg1.xm1a xg1.xm1b xg1.xm2a xg1.xm2b xg1.xm3a xg1.xm3b xg1.xtail xg2.xm1a xg2.xm1b xg2.xm2a xg2.xm2b xg2.xm3a xg2.xm3b xg2.xtail
  let vds = @n.{$dev}.xm.{$mn}[vds]
  let vdss = @n.{$dev}.xm.{$mn}[vdss]
  echo "dev $dev vds=$&vds vdss=$&vdss"
end

* PMOS fields are negative, so their magnitudes are printed
foreach dev xbp xd1.xout.xqp1 xd1.xout.xqp2 xd1.xout.xqb1 xd1.xout.xqb2 xsb.xfeed xsbn.xfeed xg1.xout.xqp1 xg1.xout.xqp2 xg1.xout.xqb1 xg1.xout.xqb2 xg2.xout.xqp1 xg2.xout.xqp2 xg2.xout.xqb1 xg2.xout.xqb2
  let vds = abs(@n.{$dev}.xm.{$mp}[vds])
  let vdss = abs(@n.{$dev}.xm.{$mp}[vdss])
  echo "dev $dev vds=$&vds vdss=$&vdss"
end

* drain currents of the shifters' feeds and sinks, the sink carrying its whole shifter
foreach dev xsb.xsink xsbn.xsink xsc.xsink xscn.xsink
  let id = @n.{$dev}.xm.{$mn}[ids]
  echo "current $dev=$&id"
end
foreach dev xsb.xfeed xsbn.xfeed
  let id = abs(@n.{$dev}.xm.{$mp}[ids])
  echo "current $dev=$&id"
end

let vh = v(vh)
let vl = v(vl)
echo "level vh=$&vh"
echo "level vl=$&vl"

let sw = v(vh) - v(vl)
echo "swing d1=$&sw"
let sw = v(g1y) - v(g2y)
echo "swing y=$&sw"
let sw = v(g2yn) - v(g1yn)
echo "swing y_n=$&sw"

foreach node vbn vbp b2 b3 bn2 bn3 c3 cn3 g1y g1yn g2y g2yn xg1.n1 xg1.n2 xg1.n3
  let val = v({$node})
  echo "node $node=$&val"
end

echo "end"
.endc
