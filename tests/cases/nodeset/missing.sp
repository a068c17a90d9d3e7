nodeset guard case: the nodeset names a net the divider does not have
v1 top 0 dc 1
xdiv top 0 divider
.subckt divider high low
r1 high mid 1k
r2 mid low 1k
.ends divider
.nodeset v(xdiv.gone)=0.5
.control
set num_threads=1
op
print v(xdiv.mid)
.endc
.end
