Input pair headroom, one sg13_lv_nmos side of the diffpair at ss and -40 C

.lib cornerMOSlv.lib mos_ss
.temp -40

* The drain is held at 0.6 V and the body stays at VSS as under the ptap ring,
* so raising the source adds body effect as the tail node does in the cell.
vd drain 0 0.6
vg gate 0 0.6
vs source 0 0
xm drain gate source 0 sg13_lv_nmos w=6u l=0.13u ng=4

.control
set num_threads=1

* SS COLD GATE VOLTAGE AT 25 UA
dc vg 0.2 0.9 1m
let id = -i(vd)
meas dc vgs_ss_cold_v when id=25u
set vgs_ss_cold_v = $&vgs_ss_cold_v

* SS COLD TAIL VOLTAGE LEFT
* The sweep starts below ground so that a tail left below zero reads as a number.
alter vg dc = 0.48
dc vs -0.2 0.4 1m
let id = -i(vd)
meas dc tail_left_at_048_v when id=25u
set tail_left_at_048_v = $&tail_left_at_048_v
meas dc id_at_048_zero_tail_a find id at=0
set id_at_048_zero_tail_a = $&id_at_048_zero_tail_a

alter vg dc = 0.60
dc vs -0.2 0.4 1m
let id = -i(vd)
meas dc tail_left_at_060_v when id=25u
set tail_left_at_060_v = $&tail_left_at_060_v

* TT ROOM GATE VOLTAGE AT 25 UA
* Deck lines reach circbyline in lower case, so the mixed-case library name
* goes through a setcs variable or the kit's file is not found.
setcs corner_library = cornerMOSlv.lib
circbyline Input pair headroom at tt and 27 C
circbyline .lib $corner_library mos_tt
circbyline .temp 27
circbyline vd drain 0 0.6
circbyline vg gate 0 0.6
circbyline vs source 0 0
circbyline xm drain gate source 0 sg13_lv_nmos w=6u l=0.13u ng=4
circbyline .end
dc vg 0.2 0.9 1m
let id = -i(vd)
meas dc vgs_tt_v when id=25u
set vgs_tt_v = $&vgs_tt_v

* TT COLD GATE VOLTAGE AT 25 UA
option temp=-40
dc vg 0.2 0.9 1m
let id = -i(vd)
meas dc vgs_tt_cold_v when id=25u
set vgs_tt_cold_v = $&vgs_tt_cold_v

* RESULTS
echo
echo vgs_ss_cold_v = $vgs_ss_cold_v
echo vgs_tt_v = $vgs_tt_v
echo vgs_tt_cold_v = $vgs_tt_cold_v
echo tail_left_at_048_v = $tail_left_at_048_v
echo tail_left_at_060_v = $tail_left_at_060_v
echo id_at_048_zero_tail_a = $id_at_048_zero_tail_a
.endc

.end
