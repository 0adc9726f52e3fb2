A study whose measurement never meets its level, which ngspice reports and then ends with status 0

v1 in 0 1
r1 in out 1k
r2 out 0 1k

.control
dc v1 0 1 0.1
meas dc crossing_v when v(out)=2
set crossing_v = $&crossing_v
echo "crossing_v = $crossing_v"
.endc

.end
