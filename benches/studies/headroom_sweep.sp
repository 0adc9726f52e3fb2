Input pair headroom against width, current and common mode at ss and -40 C

.lib cornerMOSlv.lib mos_ss
.temp -40

* The drains sit at 0.40 V, where a diode-loaded preamplifier output rests at ss_cold.
vd6 drain6 0 0.40
vd12 drain12 0 0.40
vd24 drain24 0 0.40
vd48 drain48 0 0.40
vd96 drain96 0 0.40
vg gate 0 0.60
vs source 0 0

* INPUT PAIR SIDES
xm6 drain6 gate source 0 sg13_lv_nmos w=6u l=0.13u ng=4
xm12 drain12 gate source 0 sg13_lv_nmos w=12u l=0.13u ng=8
xm24 drain24 gate source 0 sg13_lv_nmos w=24u l=0.13u ng=16
xm48 drain48 gate source 0 sg13_lv_nmos w=48u l=0.13u ng=32
xm96 drain96 gate source 0 sg13_lv_nmos w=96u l=0.13u ng=64

* TAIL
* The tail drain is held at 0.2 V so that vdss is read with the tail saturated.
vdt tail_drain 0 0.2
vgt tail_gate 0 0.5
xtail tail_drain tail_gate 0 0 sg13_lv_nmos w=10u l=0.5u ng=4

.control
set num_threads=1
save all @n.xtail.nsg13_lv_nmos[vdss]
foreach width 6 12 24 48 96
  save @n.xm{$width}.nsg13_lv_nmos[cgg]
  save @n.xm{$width}.nsg13_lv_nmos[cgsol]
  save @n.xm{$width}.nsg13_lv_nmos[cgdol]
end

* TAIL SATURATION VOLTAGE
dc vgt 0.2 1.0 1m
let id = -i(vdt)
let vdss = @n.xtail.nsg13_lv_nmos[vdss]
foreach current 10 25
  let tail_current = 2 * $current * 1u
  meas dc gate_voltage when id=tail_current
  meas dc saturation find vdss when id=tail_current
  let needed = saturation + 0.05
  echo tail_vgs_i{$current}_v = $&gate_voltage
  echo tail_vdss_i{$current}_v = $&saturation
  echo tail_left_needed_i{$current}_v = $&needed
end

* TAIL VOLTAGE LEFT AND INPUT CAPACITANCE
* The model's cgg holds the intrinsic gate charge only, so the overlap terms
* cgsol and cgdol are added to give the load seen by the driving stage.
foreach vcm_label 060 070 075
  let vcm = $vcm_label / 100
  alter vg dc = $&vcm
  dc vs -0.2 0.6 1m
  foreach width 6 12 24 48 96
    let id = -i(vd{$width})
    let input_cap = 1e15 * (@n.xm{$width}.nsg13_lv_nmos[cgg] + @n.xm{$width}.nsg13_lv_nmos[cgsol] + @n.xm{$width}.nsg13_lv_nmos[cgdol])
    foreach current 10 25
      let side_current = $current * 1u
      meas dc tail_left when id=side_current
      meas dc gate_cap find input_cap when id=side_current
      echo tail_left_w{$width}_i{$current}_vcm{$vcm_label}_v = $&tail_left
      echo gate_cap_w{$width}_i{$current}_vcm{$vcm_label}_ff = $&gate_cap
    end
  end
end
.endc

.end
