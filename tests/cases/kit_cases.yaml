# Each case edits one key of a good kit and runs on every kit, or only on those named
# under kits. A mapping under a kit's name gives that kit its own fields, where the
# kits' limits differ. A case with says is refused, naming the key under names and
# then the reason, which holds says. A case without says must load. A case with least
# is one grid step (or one finger) under that limit, a case with most one grid step
# over it, and a second test loads the kit with the key at that limit, which must pass.

# MISSING AND UNKNOWN KEYS
- name: top_missing
  key: path
  delete: true
  names: path
  says: missing key

- name: top_unknown
  key: version
  value: 2
  names: version
  says: unknown key

- name: specification_missing
  key: specification.load_ff
  delete: true
  names: specification.load_ff
  says: missing key

- name: specification_unknown
  key: specification.jitter_ps
  value: 1
  names: specification.jitter_ps
  says: unknown key

- name: supply_missing
  key: specification.supply_v.nominal
  delete: true
  names: specification.supply_v.nominal
  says: missing key

- name: clock_unknown
  key: specification.clock.phase
  value: 0
  names: specification.clock.phase
  says: unknown key

- name: limits_missing
  key: specification.limits
  delete: true
  names: specification.limits
  says: missing key

- name: limit_bound_missing
  key: specification.limits.delay.max
  delete: true
  names: specification.limits.delay
  says: needs min or max

- name: limit_unknown
  key: specification.limits.delay.typical
  value: 500
  names: specification.limits.delay.typical
  says: unknown key

- name: primitive_missing
  key: primitives.ptap_ring
  delete: true
  names: primitives.ptap_ring
  says: missing key

- name: primitive_unknown
  key: primitives.inductor
  value: {turns: 2}
  names: primitives.inductor
  says: unknown key

- name: diffpair_missing
  key: primitives.diffpair.fingers
  delete: true
  names: primitives.diffpair.fingers
  says: missing key

- name: diffpair_unknown
  key: primitives.diffpair.width
  value: 1.5
  names: primitives.diffpair.width
  says: unknown key

- name: ptap_ring_missing
  key: primitives.ptap_ring.tap_width
  delete: true
  names: primitives.ptap_ring.tap_width
  says: missing key

- name: device_cell_missing
  key: primitives.pmos_device
  delete: true
  names: primitives.pmos_device
  says: missing key

- name: nmos_device_key_missing
  key: primitives.nmos_device.length
  delete: true
  names: primitives.nmos_device.length
  says: missing key

- name: pmos_device_key_missing
  key: primitives.pmos_device.fingers
  delete: true
  names: primitives.pmos_device.fingers
  says: missing key

# A device cell's kind is fixed by its name, so it takes no device key
- name: nmos_device_device_unknown
  key: primitives.nmos_device.device
  value: pmos
  names: primitives.nmos_device.device
  says: unknown key

- name: pmos_device_key_unknown
  key: primitives.pmos_device.dummies
  value: 1
  names: primitives.pmos_device.dummies
  says: unknown key

# A ptap ring holds nmos devices and an nwell ring pmos devices
- name: nwell_ring_missing
  key: primitives.nwell_ring.inner_height
  delete: true
  names: primitives.nwell_ring.inner_height
  says: missing key

- name: nwell_ring_key_unknown
  key: primitives.nwell_ring.kind
  value: n
  names: primitives.nwell_ring.kind
  says: unknown key

- name: dummy_row_cell_missing
  key: primitives.dummy_row_pmos
  delete: true
  names: primitives.dummy_row_pmos
  says: missing key

- name: dummy_row_nmos_key_missing
  key: primitives.dummy_row_nmos.fingers
  delete: true
  names: primitives.dummy_row_nmos.fingers
  says: missing key

- name: dummy_row_pmos_key_missing
  key: primitives.dummy_row_pmos.length
  delete: true
  names: primitives.dummy_row_pmos.length
  says: missing key

# A dummy row's kind is fixed by its name, and it has no ring of its own
- name: dummy_row_nmos_device_unknown
  key: primitives.dummy_row_nmos.device
  value: nmos
  names: primitives.dummy_row_nmos.device
  says: unknown key

- name: dummy_row_pmos_ring_unknown
  key: primitives.dummy_row_pmos.ring
  value: nwell
  names: primitives.dummy_row_pmos.ring
  says: unknown key

# The only ring type is ptap, which holds nmos devices
- name: ring_for_other_device
  key: primitives.diffpair.device
  value: pmos
  names: primitives.diffpair.ring
  says: ptap rings hold nmos devices, not pmos

# CROSSPAIRS
- name: crosspair_missing
  key: primitives.crosspair_pmos
  delete: true
  names: primitives.crosspair_pmos
  says: missing key

- name: crosspair_nmos_key_missing
  key: primitives.crosspair_nmos.pattern
  delete: true
  names: primitives.crosspair_nmos.pattern
  says: missing key

- name: crosspair_pmos_key_missing
  key: primitives.crosspair_pmos.ring
  delete: true
  names: primitives.crosspair_pmos.ring
  says: missing key

# Each flavour fixes its device kind, so a crosspair takes no device key
- name: crosspair_nmos_device_unknown
  key: primitives.crosspair_nmos.device
  value: nmos
  names: primitives.crosspair_nmos.device
  says: unknown key

- name: crosspair_pmos_device_unknown
  key: primitives.crosspair_pmos.device
  value: pmos
  names: primitives.crosspair_pmos.device
  says: unknown key

# An nwell ring holds pmos devices and a ptap ring nmos devices
- name: crosspair_nmos_in_nwell_ring
  key: primitives.crosspair_nmos.ring
  value: nwell
  names: primitives.crosspair_nmos.ring
  says: nwell rings hold pmos devices, not nmos

- name: crosspair_pmos_in_ptap_ring
  key: primitives.crosspair_pmos.ring
  value: ptap
  names: primitives.crosspair_pmos.ring
  says: ptap rings hold nmos devices, not pmos

- name: crosspair_ring_unknown
  key: primitives.crosspair_pmos.ring
  value: ntap
  names: primitives.crosspair_pmos.ring
  says: "'ntap' is not one of nwell, ptap"

- name: crosspair_pmos_pattern_not_centred
  key: primitives.crosspair_pmos.pattern
  value: AABB
  names: primitives.crosspair_pmos.pattern
  says: AABB puts the centroid of A 2 units left of that of B, and so does every row that repeats it

- name: crosspair_nmos_pattern_not_centred
  key: primitives.crosspair_nmos.pattern
  value: BA
  names: primitives.crosspair_nmos.pattern
  says: BA puts the centroid of A 1 unit right of that of B, and so does every row that repeats it

# The crosspair carries the diffpair's three metal2 straps, so its least finger is the diffpair's
- name: crosspair_nmos_finger_width_below_minimum
  key: primitives.crosspair_nmos.finger_width
  names: primitives.crosspair_nmos.finger_width
  sg13g2:
    value: 1.285
    least: 1.29
    says: 1.285 um is below the minimum of 1.29 um, set by the three metal2 straps DA, S and DB over the diffusion
  sky130:
    value: 1.235
    least: 1.24
    says: 1.235 um is below the minimum of 1.24 um, set by the three metal2 straps DA, S and DB over the diffusion

- name: crosspair_pmos_finger_width_below_minimum
  key: primitives.crosspair_pmos.finger_width
  names: primitives.crosspair_pmos.finger_width
  sg13g2:
    value: 1.285
    least: 1.29
    says: 1.285 um is below the minimum of 1.29 um, set by the three metal2 straps DA, S and DB over the diffusion
  sky130:
    value: 1.235
    least: 1.24
    says: 1.235 um is below the minimum of 1.24 um, set by the three metal2 straps DA, S and DB over the diffusion

- name: crosspair_pmos_length_below_minimum
  key: primitives.crosspair_pmos.length
  names: primitives.crosspair_pmos.length
  sg13g2:
    value: 0.125
    least: 0.13
    says: 0.125 um is below the minimum of 0.13 um
  sky130:
    value: 0.145
    least: 0.15
    says: 0.145 um is below the minimum of 0.15 um

- name: crosspair_fingers_not_split_by_pattern
  key: primitives.crosspair_pmos.fingers
  value: 6
  names: primitives.crosspair_pmos.fingers
  says: 6 fingers per device cannot be split by ABBA (needs a multiple of 4)

- name: crosspair_dummies_none
  key: primitives.crosspair_nmos.dummies
  value: 0
  names: primitives.crosspair_nmos.dummies
  says: 0 is below 1

# KIT NAMES
- name: kit_unknown
  key: kit
  value: nokit
  names: kit
  says: "'nokit' is not one of sg13g2, sky130"

- name: signoff_kit_other
  key: signoff_kit
  names: signoff_kit
  sg13g2:
    value: sky130
    says: "'sky130' is not 'ihp-sg13g2'"
  sky130:
    value: ihp-sg13g2
    says: "'ihp-sg13g2' is not 'sky130'"

# SIZES BELOW THE MINIMUM
- name: length_below_minimum
  key: primitives.diffpair.length
  names: primitives.diffpair.length
  sg13g2:
    value: 0.125
    least: 0.13
    says: 0.125 um is below the minimum of 0.13 um
  sky130:
    value: 0.145
    least: 0.15
    says: 0.145 um is below the minimum of 0.15 um

# The least diffpair finger holds three metal2 straps and the two spaces between them.
# A strap is one via1 and its endcaps: 0.19 + 2 * 0.05 um on SG13G2, 0.15 + 2 * 0.085 um
# on SKY130, with metal2 spaces of 0.21 and 0.14 um.
- name: finger_width_below_minimum
  key: primitives.diffpair.finger_width
  names: primitives.diffpair.finger_width
  sg13g2:
    value: 1.285
    least: 1.29
    says: 1.285 um is below the minimum of 1.29 um, set by the three metal2 straps DA, S and DB over the diffusion
  sky130:
    value: 1.235
    least: 1.24
    says: 1.235 um is below the minimum of 1.24 um, set by the three metal2 straps DA, S and DB over the diffusion

# The least tap is one contact and its diffusion enclosure on both sides:
# 0.16 + 2 * 0.07 um on SG13G2, 0.17 + 2 * 0.12 um on SKY130
- name: tap_width_below_minimum
  key: primitives.ptap_ring.tap_width
  names: primitives.ptap_ring.tap_width
  sg13g2:
    value: 0.295
    least: 0.3
    says: 0.295 um is below the minimum of 0.3 um
  sky130:
    value: 0.405
    least: 0.41
    says: 0.405 um is below the minimum of 0.41 um

# The least side of a ring's hole keeps the space of every layer drawn round it. The
# implant sets it on both kits, 0.31 + 2 * 0.03 um of pSD on SG13G2 and 0.38 + 2 *
# 0.125 um of psdm on SKY130.
- name: inner_width_below_minimum
  key: primitives.ptap_ring.inner_width
  names: primitives.ptap_ring.inner_width
  sg13g2:
    value: 0.365
    least: 0.37
    says: "0.365 um is below the minimum of 0.37 um, set by the kit's pSD.b space of 0.31 um across the pSD
      hole, where the pSD reaches 0.03 um past the tap on each side"
  sky130:
    value: 0.625
    least: 0.63
    says: "0.625 um is below the minimum of 0.63 um, set by the kit's psdm.1 space of 0.38 um across the psdm
      hole, where the psdm reaches 0.125 um past the tap on each side"

- name: inner_height_below_minimum
  key: primitives.ptap_ring.inner_height
  names: primitives.ptap_ring.inner_height
  sg13g2:
    value: 0.365
    least: 0.37
    says: "0.365 um is below the minimum of 0.37 um, set by the kit's pSD.b space of 0.31 um across the pSD
      hole, where the pSD reaches 0.03 um past the tap on each side"
  sky130:
    value: 0.625
    least: 0.63
    says: "0.625 um is below the minimum of 0.63 um, set by the kit's psdm.1 space of 0.38 um across the psdm
      hole, where the psdm reaches 0.125 um past the tap on each side"

# Metal1 wider than 10 um takes the M1.f space of 0.6 um on SG13G2, more than the implant's
- name: inner_width_below_wide_metal_minimum
  kits: [sg13g2]
  key: primitives.ptap_ring
  value: {tap_width: 10.005, inner_width: 0.595, inner_height: 3.0}
  names: primitives.ptap_ring.inner_width
  says: 0.595 um is below the minimum of 0.6 um, set by the kit's M1.f space of 0.6 um across the Metal1 hole

- name: inner_width_at_wide_metal_minimum
  kits: [sg13g2]
  key: primitives.ptap_ring
  value: {tap_width: 10.005, inner_width: 0.6, inner_height: 3.0}

# SG13G2 also asks 0.15 um2 inside the Activ hole (Act.e) and 0.25 um2 inside the pSD
# hole (pSD.l), whose sides are 0.06 um shorter. The pSD sets the least height of 0.87 um
# for the least width, and the least square of 0.56 um. The met1 hole of SKY130 holds
# its 0.14 um2 (m1.7) at the least sides.
- name: opening_with_both_sides_least
  kits: [sg13g2]
  key: primitives.ptap_ring
  value: {tap_width: 0.36, inner_width: 0.37, inner_height: 0.37}
  names: primitives.ptap_ring
  says: "inner_width 0.37 um by inner_height 0.37 um leaves the Activ hole 0.1369 um2, under the kit's least
    enclosed area Act.e of 0.15 um2 and the pSD hole 0.0961 um2, under the kit's least enclosed area pSD.l of
    0.25 um2"

- name: opening_below_the_least_height
  kits: [sg13g2]
  key: primitives.ptap_ring
  value: {tap_width: 0.36, inner_width: 0.37, inner_height: 0.865}
  names: primitives.ptap_ring
  says: "inner_width 0.37 um by inner_height 0.865 um leaves the pSD hole 0.24955 um2, under the kit's least
    enclosed area pSD.l of 0.25 um2"

- name: opening_below_the_least_width
  kits: [sg13g2]
  key: primitives.ptap_ring
  value: {tap_width: 0.36, inner_width: 0.865, inner_height: 0.37}
  names: primitives.ptap_ring
  says: "inner_width 0.865 um by inner_height 0.37 um leaves the pSD hole 0.24955 um2, under the kit's least
    enclosed area pSD.l of 0.25 um2"

- name: opening_below_the_least_square
  kits: [sg13g2]
  key: primitives.ptap_ring
  value: {tap_width: 0.36, inner_width: 0.56, inner_height: 0.555}
  names: primitives.ptap_ring
  says: "inner_width 0.56 um by inner_height 0.555 um leaves the pSD hole 0.2475 um2, under the kit's least
    enclosed area pSD.l of 0.25 um2"

- name: opening_at_the_least_height
  kits: [sg13g2]
  key: primitives.ptap_ring
  value: {tap_width: 0.36, inner_width: 0.37, inner_height: 0.87}

- name: opening_at_the_least_width
  kits: [sg13g2]
  key: primitives.ptap_ring
  value: {tap_width: 0.36, inner_width: 0.87, inner_height: 0.37}

- name: opening_at_the_least_square
  kits: [sg13g2]
  key: primitives.ptap_ring
  value: {tap_width: 0.36, inner_width: 0.56, inner_height: 0.56}

- name: opening_at_the_least_sides_on_sky130
  kits: [sky130]
  key: primitives.ptap_ring
  value: {tap_width: 0.45, inner_width: 0.63, inner_height: 0.63}

- name: nmos_device_length_below_minimum
  key: primitives.nmos_device.length
  names: primitives.nmos_device.length
  sg13g2:
    value: 0.125
    least: 0.13
    says: 0.125 um is below the minimum of 0.13 um
  sky130:
    value: 0.145
    least: 0.15
    says: 0.145 um is below the minimum of 0.15 um

- name: pmos_device_length_below_minimum
  key: primitives.pmos_device.length
  names: primitives.pmos_device.length
  sg13g2:
    value: 0.125
    least: 0.13
    says: 0.125 um is below the minimum of 0.13 um
  sky130:
    value: 0.145
    least: 0.15
    says: 0.145 um is below the minimum of 0.15 um

# The least device-cell finger holds two metal2 straps (D and S) and the space between
# them, which is more than each kit's least transistor width
- name: nmos_device_finger_width_below_minimum
  key: primitives.nmos_device.finger_width
  names: primitives.nmos_device.finger_width
  sg13g2:
    value: 0.785
    least: 0.79
    says: 0.785 um is below the minimum of 0.79 um, set by the two metal2 straps D and S over the diffusion
  sky130:
    value: 0.775
    least: 0.78
    says: 0.775 um is below the minimum of 0.78 um, set by the two metal2 straps D and S over the diffusion

- name: pmos_device_finger_width_below_minimum
  key: primitives.pmos_device.finger_width
  names: primitives.pmos_device.finger_width
  sg13g2:
    value: 0.785
    least: 0.79
    says: 0.785 um is below the minimum of 0.79 um, set by the two metal2 straps D and S over the diffusion
  sky130:
    value: 0.775
    least: 0.78
    says: 0.775 um is below the minimum of 0.78 um, set by the two metal2 straps D and S over the diffusion

# The nwell ring's least tap is the ptap ring's, one contact and its diffusion enclosure
- name: nwell_ring_tap_width_below_minimum
  key: primitives.nwell_ring.tap_width
  names: primitives.nwell_ring.tap_width
  sg13g2:
    value: 0.295
    least: 0.3
    says: 0.295 um is below the minimum of 0.3 um
  sky130:
    value: 0.405
    least: 0.41
    says: 0.405 um is below the minimum of 0.41 um

# SG13G2 draws no implant round an n+ loop, so its 0.36 um metal1 strap (wider than
# 0.3 um) sets the hole by M1.e. On SKY130 the nsdm does, 0.38 + 2 * 0.125 um.
- name: nwell_ring_inner_width_below_minimum
  key: primitives.nwell_ring.inner_width
  names: primitives.nwell_ring.inner_width
  sg13g2:
    value: 0.215
    least: 0.22
    says: 0.215 um is below the minimum of 0.22 um, set by the kit's M1.e space of 0.22 um across the Metal1 hole
  sky130:
    value: 0.625
    least: 0.63
    says: "0.625 um is below the minimum of 0.63 um, set by the kit's nsdm.1 space of 0.38 um across the nsdm
      hole, where the nsdm reaches 0.125 um past the tap on each side"

- name: nwell_ring_inner_height_below_minimum
  key: primitives.nwell_ring.inner_height
  names: primitives.nwell_ring.inner_height
  sg13g2:
    value: 0.215
    least: 0.22
    says: 0.215 um is below the minimum of 0.22 um, set by the kit's M1.e space of 0.22 um across the Metal1 hole
  sky130:
    value: 0.625
    least: 0.63
    says: "0.625 um is below the minimum of 0.63 um, set by the kit's nsdm.1 space of 0.38 um across the nsdm
      hole, where the nsdm reaches 0.125 um past the tap on each side"

# The Activ hole of an SG13G2 nwell ring holds 0.15 um2 (Act.e), 0.685 um high at the least width
- name: nwell_ring_opening_below_the_least_height
  kits: [sg13g2]
  key: primitives.nwell_ring
  value: {tap_width: 0.36, inner_width: 0.22, inner_height: 0.68}
  names: primitives.nwell_ring
  says: "inner_width 0.22 um by inner_height 0.68 um leaves the Activ hole 0.1496 um2, under the kit's least
    enclosed area Act.e of 0.15 um2"

- name: nwell_ring_opening_at_the_least_height
  kits: [sg13g2]
  key: primitives.nwell_ring
  value: {tap_width: 0.36, inner_width: 0.22, inner_height: 0.685}

- name: dummy_row_nmos_length_below_minimum
  key: primitives.dummy_row_nmos.length
  names: primitives.dummy_row_nmos.length
  sg13g2:
    value: 0.125
    least: 0.13
    says: 0.125 um is below the minimum of 0.13 um
  sky130:
    value: 0.145
    least: 0.15
    says: 0.145 um is below the minimum of 0.15 um

- name: dummy_row_pmos_length_below_minimum
  key: primitives.dummy_row_pmos.length
  names: primitives.dummy_row_pmos.length
  sg13g2:
    value: 0.125
    least: 0.13
    says: 0.125 um is below the minimum of 0.13 um
  sky130:
    value: 0.145
    least: 0.15
    says: 0.145 um is below the minimum of 0.15 um

# A dummy row has no metal2 straps, so its least finger is the kit's. One grid step
# under it, SG13G2's PCell draws no contacts, and a SKY130 NMOS strip's met1 falls
# under m1.6 before the model's 0.36 um is reached.
- name: dummy_row_nmos_finger_width_below_minimum
  key: primitives.dummy_row_nmos.finger_width
  names: primitives.dummy_row_nmos.finger_width
  sg13g2:
    value: 0.145
    least: 0.15
    says: 0.145 um is under 0.3 um and no multiple of 10 nm, where the kit's PCell draws no contacts
  sky130:
    value: 0.36
    least: 0.365
    says: 0.36 um leaves a strip's met1 under the kit's least area m1.6 of 0.083 um2

- name: dummy_row_pmos_finger_width_below_minimum
  key: primitives.dummy_row_pmos.finger_width
  names: primitives.dummy_row_pmos.finger_width
  sg13g2:
    value: 0.145
    least: 0.15
    says: 0.145 um is under 0.3 um and no multiple of 10 nm, where the kit's PCell draws no contacts
  sky130:
    value: 0.415
    least: 0.42
    says: 0.415 um is below the minimum of 0.42 um, set by the least width of sky130_fd_pr__pfet_01v8

- name: dummy_row_finger_width_contacted_below_minimum
  kits: [sg13g2]
  key: primitives.dummy_row_nmos.finger_width
  value: 0.14
  names: primitives.dummy_row_nmos.finger_width
  says: 0.14 um is below the minimum of 0.15 um, set by the least width of sg13_lv_nmos

# SIZES OFF THE GRID
# Both kits draw on a 5 nm grid; each value is 1 or 2 nm off a good one
- name: length_off_grid
  key: primitives.diffpair.length
  names: primitives.diffpair.length
  sg13g2:
    value: 0.131
    says: 0.131 um is off the kit's 0.005 um grid
  sky130:
    value: 0.151
    says: 0.151 um is off the kit's 0.005 um grid

- name: finger_width_off_grid
  key: primitives.diffpair.finger_width
  value: 1.502
  names: primitives.diffpair.finger_width
  says: 1.502 um is off the kit's 0.005 um grid

- name: tap_width_off_grid
  key: primitives.ptap_ring.tap_width
  names: primitives.ptap_ring.tap_width
  sg13g2:
    value: 0.361
    says: 0.361 um is off the kit's 0.005 um grid
  sky130:
    value: 0.451
    says: 0.451 um is off the kit's 0.005 um grid

- name: inner_width_off_grid
  key: primitives.ptap_ring.inner_width
  value: 4.001
  names: primitives.ptap_ring.inner_width
  says: 4.001 um is off the kit's 0.005 um grid

- name: inner_height_off_grid
  key: primitives.ptap_ring.inner_height
  value: 3.001
  names: primitives.ptap_ring.inner_height
  says: 3.001 um is off the kit's 0.005 um grid

- name: nmos_device_length_off_grid
  key: primitives.nmos_device.length
  names: primitives.nmos_device.length
  sg13g2:
    value: 0.131
    says: 0.131 um is off the kit's 0.005 um grid
  sky130:
    value: 0.151
    says: 0.151 um is off the kit's 0.005 um grid

- name: pmos_device_length_off_grid
  key: primitives.pmos_device.length
  names: primitives.pmos_device.length
  sg13g2:
    value: 0.131
    says: 0.131 um is off the kit's 0.005 um grid
  sky130:
    value: 0.151
    says: 0.151 um is off the kit's 0.005 um grid

- name: nmos_device_finger_width_off_grid
  key: primitives.nmos_device.finger_width
  value: 1.001
  names: primitives.nmos_device.finger_width
  says: 1.001 um is off the kit's 0.005 um grid

- name: pmos_device_finger_width_off_grid
  key: primitives.pmos_device.finger_width
  value: 1.001
  names: primitives.pmos_device.finger_width
  says: 1.001 um is off the kit's 0.005 um grid

- name: nwell_ring_tap_width_off_grid
  key: primitives.nwell_ring.tap_width
  names: primitives.nwell_ring.tap_width
  sg13g2:
    value: 0.361
    says: 0.361 um is off the kit's 0.005 um grid
  sky130:
    value: 0.451
    says: 0.451 um is off the kit's 0.005 um grid

- name: nwell_ring_inner_width_off_grid
  key: primitives.nwell_ring.inner_width
  value: 4.001
  names: primitives.nwell_ring.inner_width
  says: 4.001 um is off the kit's 0.005 um grid

- name: nwell_ring_inner_height_off_grid
  key: primitives.nwell_ring.inner_height
  value: 3.002
  names: primitives.nwell_ring.inner_height
  says: 3.002 um is off the kit's 0.005 um grid

- name: dummy_row_nmos_length_off_grid
  key: primitives.dummy_row_nmos.length
  names: primitives.dummy_row_nmos.length
  sg13g2:
    value: 0.131
    says: 0.131 um is off the kit's 0.005 um grid
  sky130:
    value: 0.151
    says: 0.151 um is off the kit's 0.005 um grid

- name: dummy_row_pmos_length_off_grid
  key: primitives.dummy_row_pmos.length
  names: primitives.dummy_row_pmos.length
  sg13g2:
    value: 0.132
    says: 0.132 um is off the kit's 0.005 um grid
  sky130:
    value: 0.152
    says: 0.152 um is off the kit's 0.005 um grid

- name: dummy_row_nmos_finger_width_off_grid
  key: primitives.dummy_row_nmos.finger_width
  value: 1.001
  names: primitives.dummy_row_nmos.finger_width
  says: 1.001 um is off the kit's 0.005 um grid

- name: dummy_row_pmos_finger_width_off_grid
  key: primitives.dummy_row_pmos.finger_width
  value: 1.002
  names: primitives.dummy_row_pmos.finger_width
  says: 1.002 um is off the kit's 0.005 um grid

# SIZES ABOVE THE GREATEST
# A finger may run 1 um less than the kit's latch-up distance from its tap: LU_b and
# LU_a are 20 um on SG13G2, LU.2 and LU.3 15 um on SKY130. The diffpair's ring taps
# both ends of a finger, the device cells' strip only one.
- name: finger_width_above_greatest
  key: primitives.diffpair.finger_width
  names: primitives.diffpair.finger_width
  sg13g2:
    value: 38.005
    most: 38.0
    says: 38.005 um is above the greatest of 38 um, where the kit's latch-up distance to the tap would be passed
  sky130:
    value: 28.005
    most: 28.0
    says: 28.005 um is above the greatest of 28 um, where the kit's latch-up distance to the tap would be passed

- name: nmos_device_finger_width_above_greatest
  key: primitives.nmos_device.finger_width
  names: primitives.nmos_device.finger_width
  sg13g2:
    value: 19.005
    most: 19.0
    says: 19.005 um is above the greatest of 19 um, where the kit's latch-up distance to the tap would be passed
  sky130:
    value: 14.005
    most: 14.0
    says: 14.005 um is above the greatest of 14 um, where the kit's latch-up distance to the tap would be passed

- name: pmos_device_finger_width_above_greatest
  key: primitives.pmos_device.finger_width
  names: primitives.pmos_device.finger_width
  sg13g2:
    value: 19.005
    most: 19.0
    says: 19.005 um is above the greatest of 19 um, where the kit's latch-up distance to the tap would be passed
  sky130:
    value: 14.005
    most: 14.0
    says: 14.005 um is above the greatest of 14 um, where the kit's latch-up distance to the tap would be passed

- name: dummy_row_nmos_finger_width_above_greatest
  key: primitives.dummy_row_nmos.finger_width
  names: primitives.dummy_row_nmos.finger_width
  sg13g2:
    value: 19.005
    most: 19.0
    says: 19.005 um is above the greatest of 19 um, where the kit's latch-up distance to the tap would be passed
  sky130:
    value: 14.005
    most: 14.0
    says: 14.005 um is above the greatest of 14 um, where the kit's latch-up distance to the tap would be passed

- name: dummy_row_pmos_finger_width_above_greatest
  key: primitives.dummy_row_pmos.finger_width
  names: primitives.dummy_row_pmos.finger_width
  sg13g2:
    value: 19.005
    most: 19.0
    says: 19.005 um is above the greatest of 19 um, where the kit's latch-up distance to the tap would be passed
  sky130:
    value: 14.005
    most: 14.0
    says: 14.005 um is above the greatest of 14 um, where the kit's latch-up distance to the tap would be passed

# FINGERS THE PCELL CANNOT CONTACT
# Only the SG13G2 PCells leave a finger uncontacted. 0.295 um is on the grid but under
# 0.3 um and no multiple of 10 nm. Its neighbour 0.29 um is a multiple of 10 nm and is
# refused only for being under the minimum.
- name: finger_width_uncontacted
  kits: [sg13g2]
  key: primitives.diffpair.finger_width
  value: 0.295
  names: primitives.diffpair.finger_width
  says: 0.295 um is under 0.3 um and no multiple of 10 nm, where the kit's PCell draws no contacts

- name: finger_width_contacted_below_minimum
  kits: [sg13g2]
  key: primitives.diffpair.finger_width
  value: 0.29
  names: primitives.diffpair.finger_width
  says: 0.29 um is below the minimum of 1.29 um, set by the three metal2 straps DA, S and DB over the diffusion

- name: nmos_device_finger_width_uncontacted
  kits: [sg13g2]
  key: primitives.nmos_device.finger_width
  value: 0.295
  names: primitives.nmos_device.finger_width
  says: 0.295 um is under 0.3 um and no multiple of 10 nm, where the kit's PCell draws no contacts

# PATTERNS AND FINGER COUNTS
- name: fingers_not_split_by_pattern
  key: primitives.diffpair.fingers
  value: 6
  names: primitives.diffpair.fingers
  says: 6 fingers per device cannot be split by ABBA (needs a multiple of 4)

# ABBA splits a device's fingers by four
- name: fingers_two_with_abba
  key: primitives.diffpair.fingers
  value: 2
  names: primitives.diffpair.fingers
  says: 2 fingers per device cannot be split by ABBA (needs a multiple of 4)

- name: fingers_eight_with_abba
  key: primitives.diffpair.fingers
  value: 8

- name: fingers_below_two
  key: primitives.diffpair.fingers
  value: 0
  names: primitives.diffpair.fingers
  says: 0 is below 2

- name: nmos_device_fingers_none
  key: primitives.nmos_device.fingers
  value: 0
  least: 1
  names: primitives.nmos_device.fingers
  says: 0 is below 1

- name: pmos_device_fingers_none
  key: primitives.pmos_device.fingers
  value: 0
  least: 1
  names: primitives.pmos_device.fingers
  says: 0 is below 1

- name: dummy_row_nmos_fingers_none
  key: primitives.dummy_row_nmos.fingers
  value: 0
  least: 1
  names: primitives.dummy_row_nmos.fingers
  says: 0 is below 1

- name: dummy_row_pmos_fingers_none
  key: primitives.dummy_row_pmos.fingers
  value: 0
  least: 1
  names: primitives.dummy_row_pmos.fingers
  says: 0 is below 1

# AB and ABAB, repeated along one row, leave A one unit left of B at any finger count,
# so their centroids never meet
- name: pattern_not_centred
  key: primitives.diffpair.pattern
  value: ABAB
  names: primitives.diffpair.pattern
  says: ABAB puts the centroid of A 1 unit left of that of B, and so does every row that repeats it

- name: pattern_two_units
  key: primitives.diffpair.pattern
  value: AB
  names: primitives.diffpair.pattern
  says: AB puts the centroid of A 1 unit left of that of B, and so does every row that repeats it

- name: pattern_a_right_of_b
  key: primitives.diffpair.pattern
  value: BA
  names: primitives.diffpair.pattern
  says: BA puts the centroid of A 1 unit right of that of B, and so does every row that repeats it

- name: pattern_two_units_apart
  key: primitives.diffpair.pattern
  value: AABB
  names: primitives.diffpair.pattern
  says: AABB puts the centroid of A 2 units left of that of B, and so does every row that repeats it

- name: pattern_unequal
  key: primitives.diffpair.pattern
  value: ABBAB
  names: primitives.diffpair.pattern
  says: "'ABBAB' does not hold as many A units as B units"

- name: pattern_other_letter
  key: primitives.diffpair.pattern
  value: ABBC
  names: primitives.diffpair.pattern
  says: "'ABBC' is not a row of A and B units"

- name: pattern_lower_case
  key: primitives.diffpair.pattern
  value: abba
  names: primitives.diffpair.pattern
  says: "'abba' is not a row of A and B units"

- name: dummies_none
  key: primitives.diffpair.dummies
  value: 0
  names: primitives.diffpair.dummies
  says: 0 is below 1

# MIRRORS
- name: mirror_nmos_missing
  key: primitives.mirror_nmos.ratio
  delete: true
  names: primitives.mirror_nmos.ratio
  says: missing key

- name: mirror_pmos_missing
  key: primitives.mirror_pmos.ring
  delete: true
  names: primitives.mirror_pmos.ring
  says: missing key

# A mirror's kind is fixed by its name, and its arrangement by fingers and ratio
- name: mirror_nmos_unknown
  key: primitives.mirror_nmos.pattern
  value: ABBA
  names: primitives.mirror_nmos.pattern
  says: unknown key

- name: mirror_pmos_unknown
  key: primitives.mirror_pmos.device
  value: pmos
  names: primitives.mirror_pmos.device
  says: unknown key

- name: mirror_nmos_ratio_zero
  key: primitives.mirror_nmos.ratio
  value: 0
  names: primitives.mirror_nmos.ratio
  says: 0 is below 1

- name: mirror_ratio_not_whole
  key: primitives.mirror_pmos.ratio
  value: 2.5
  names: primitives.mirror_pmos.ratio
  says: 2.5 is not a whole number

- name: mirror_ratio_float
  key: primitives.mirror_nmos.ratio
  value: 2.0
  names: primitives.mirror_nmos.ratio
  says: 2.0 is not a whole number

- name: mirror_ratio_string
  key: primitives.mirror_pmos.ratio
  value: "4"
  names: primitives.mirror_pmos.ratio
  says: "'4' is not a whole number"

# Two reference fingers make one unit, so an odd ratio leaves both devices an odd count
# of units, and one of them cannot sit astride the row's centre
- name: mirror_ratio_not_centred
  key: primitives.mirror_nmos.ratio
  value: 3
  names: primitives.mirror_nmos.ratio
  says: 3 gives unit counts of 1 for the reference and 3 for the output (2 fingers a unit), both odd, so no row can centre both devices on one place

- name: mirror_ratio_one_not_centred
  key: primitives.mirror_pmos.ratio
  value: 1
  names: primitives.mirror_pmos.ratio
  says: 1 gives unit counts of 1 for the reference and 1 for the output

- name: mirror_ratio_even
  key: primitives.mirror_nmos.ratio
  value: 6

- name: mirror_fingers_odd
  key: primitives.mirror_pmos.fingers
  value: 3
  names: primitives.mirror_pmos.fingers
  says: 3 fingers cannot be split into units of 2

- name: mirror_fingers_none
  key: primitives.mirror_nmos.fingers
  value: 0
  names: primitives.mirror_nmos.fingers
  says: 0 is below 2

- name: mirror_dummies_none
  key: primitives.mirror_pmos.dummies
  value: 0
  names: primitives.mirror_pmos.dummies
  says: 0 is below 1

- name: mirror_nmos_in_nwell_ring
  key: primitives.mirror_nmos.ring
  value: nwell
  names: primitives.mirror_nmos.ring
  says: nwell rings hold pmos devices, not nmos

- name: mirror_pmos_in_ptap_ring
  key: primitives.mirror_pmos.ring
  value: ptap
  names: primitives.mirror_pmos.ring
  says: ptap rings hold nmos devices, not pmos

- name: mirror_ring_unknown
  key: primitives.mirror_nmos.ring
  value: deep
  names: primitives.mirror_nmos.ring
  says: "'deep' is not one of nwell, ptap"

# The mirror carries the diffpair's three metal2 straps over its diffusion
- name: mirror_finger_width_below_minimum
  key: primitives.mirror_pmos.finger_width
  names: primitives.mirror_pmos.finger_width
  sg13g2:
    value: 1.285
    least: 1.29
    says: 1.285 um is below the minimum of 1.29 um, set by the three metal2 straps IN, S and OUT over the diffusion
  sky130:
    value: 1.235
    least: 1.24
    says: 1.235 um is below the minimum of 1.24 um, set by the three metal2 straps IN, S and OUT over the diffusion

# The mirror's ring taps both ends of a finger, as the diffpair's does
- name: mirror_finger_width_above_greatest
  key: primitives.mirror_nmos.finger_width
  names: primitives.mirror_nmos.finger_width
  sg13g2:
    value: 38.005
    most: 38.0
    says: 38.005 um is above the greatest of 38 um, where the kit's latch-up distance to the tap would be passed
  sky130:
    value: 28.005
    most: 28.0
    says: 28.005 um is above the greatest of 28 um, where the kit's latch-up distance to the tap would be passed

- name: mirror_length_below_minimum
  key: primitives.mirror_pmos.length
  names: primitives.mirror_pmos.length
  sg13g2:
    value: 0.125
    least: 0.13
    says: 0.125 um is below the minimum of 0.13 um
  sky130:
    value: 0.145
    least: 0.15
    says: 0.145 um is below the minimum of 0.15 um

# KIT PATHS
- name: path_absent
  key: path
  value: $PDK_ROOT/nokit
  names: path
  says: /nokit does not exist

# An environment entry of null unsets the variable. Without PDK_ROOT the path keeps
# its $PDK_ROOT unexpanded and names no folder.
- name: path_without_pdk_root
  key: path
  environment: {PDK_ROOT: null}
  names: path
  sg13g2:
    value: $PDK_ROOT/ihp-sg13g2
    says: PDK_ROOT is not set, so $PDK_ROOT/ihp-sg13g2 names no folder
  sky130:
    value: $PDK_ROOT/sky130A
    says: PDK_ROOT is not set, so $PDK_ROOT/sky130A names no folder

- name: path_not_a_kit
  key: path
  value: $PDK_ROOT
  names: path
  sg13g2:
    says: /libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json is missing from the kit
  sky130:
    says: /libs.tech/magic/sky130A.tech is missing from the kit

# VALUES OF THE WRONG TYPE
- name: length_string
  key: primitives.diffpair.length
  names: primitives.diffpair.length
  sg13g2:
    value: "0.13"
    says: "'0.13' is not a number"
  sky130:
    value: "0.15"
    says: "'0.15' is not a number"

- name: finger_width_bool
  key: primitives.diffpair.finger_width
  value: true
  names: primitives.diffpair.finger_width
  says: True is not a number

- name: fingers_bool
  key: primitives.diffpair.fingers
  value: true
  names: primitives.diffpair.fingers
  says: True is not a whole number

- name: fingers_float
  key: primitives.diffpair.fingers
  value: 4.0
  names: primitives.diffpair.fingers
  says: 4.0 is not a whole number

- name: dummies_string
  key: primitives.diffpair.dummies
  value: "1"
  names: primitives.diffpair.dummies
  says: "'1' is not a whole number"

- name: device_number
  key: primitives.diffpair.device
  value: 5
  names: primitives.diffpair.device
  says: 5 is not a name

- name: nmos_device_not_a_mapping
  key: primitives.nmos_device
  value: 5
  names: primitives.nmos_device
  says: must be a mapping

- name: nmos_device_length_string
  key: primitives.nmos_device.length
  names: primitives.nmos_device.length
  sg13g2:
    value: "0.13"
    says: "'0.13' is not a number"
  sky130:
    value: "0.15"
    says: "'0.15' is not a number"

- name: pmos_device_finger_width_bool
  key: primitives.pmos_device.finger_width
  value: true
  names: primitives.pmos_device.finger_width
  says: True is not a number

- name: nmos_device_fingers_float
  key: primitives.nmos_device.fingers
  value: 2.0
  names: primitives.nmos_device.fingers
  says: 2.0 is not a whole number

- name: pmos_device_fingers_string
  key: primitives.pmos_device.fingers
  value: "2"
  names: primitives.pmos_device.fingers
  says: "'2' is not a whole number"

- name: common_mode_string
  key: specification.common_mode_v
  names: specification.common_mode_v
  sg13g2:
    value: "0.60"
    says: "'0.60' is not a number"
  sky130:
    value: "1.20"
    says: "'1.20' is not a number"

- name: limit_bool
  key: specification.limits.offset.max
  value: true
  names: specification.limits.offset.max
  says: True is not a number

- name: stretch_string
  key: specification.limits.kickback.stretch
  value: "yes"
  names: specification.limits.kickback.stretch
  says: must be true or false

- name: supply_not_finite
  key: specification.supply_v.maximum
  value: .nan
  names: specification.supply_v.maximum
  says: nan is not finite

# The least supply set just over the nominal one
- name: supply_out_of_order
  key: specification.supply_v.minimum
  names: specification.supply_v
  says: needs minimum < nominal < maximum
  sg13g2: {value: 1.25}
  sky130: {value: 1.85}

- name: supply_minimum_at_nominal
  key: specification.supply_v.minimum
  names: specification.supply_v
  says: needs minimum < nominal < maximum
  sg13g2: {value: 1.2}
  sky130: {value: 1.8}

# ORDER OF RANGES AND BOUNDS
- name: temperature_swapped
  key: specification.temperature_c.maximum
  value: -50
  names: specification.temperature_c
  says: needs minimum < nominal < maximum

- name: limit_min_above_max
  key: specification.limits.offset_mean.min
  value: 4
  names: specification.limits.offset_mean
  says: min is above max

# COMPARATOR
- name: bias_current_missing
  key: specification.bias_current_ua
  delete: true
  names: specification.bias_current_ua
  says: missing key

- name: bias_current_zero
  key: specification.bias_current_ua
  value: 0
  names: specification.bias_current_ua
  says: 0 uA is not above zero

- name: comparator_missing
  key: comparator
  delete: true
  names: comparator
  says: missing key

- name: comparator_stage_unknown
  key: comparator.buffer
  value: {gain: 2}
  names: comparator.buffer
  says: unknown key

- name: comparator_device_missing
  key: comparator.latch.tail
  delete: true
  names: comparator.latch.tail
  says: missing key

- name: comparator_device_key_unknown
  key: comparator.latch.tail.width
  value: 1.0
  names: comparator.latch.tail.width
  says: unknown key

- name: comparator_size_not_a_mapping
  key: comparator.output.nor_pmos
  value: 1.0
  names: comparator.output.nor_pmos
  says: must be a mapping

# The least widths are the model bins' least, 0.15 um on SG13G2 and 0.36 (NMOS) and
# 0.42 um (PMOS) on SKY130
- name: comparator_nmos_finger_below_minimum
  key: comparator.latch.input.finger_width
  names: comparator.latch.input.finger_width
  sg13g2:
    value: 0.145
    least: 0.15
    says: 0.145 um is below the minimum of 0.15 um
  sky130:
    value: 0.355
    least: 0.36
    says: 0.355 um is below the minimum of 0.36 um

- name: comparator_pmos_finger_below_minimum
  key: comparator.latch.reset.finger_width
  names: comparator.latch.reset.finger_width
  sg13g2:
    value: 0.145
    least: 0.15
    says: 0.145 um is below the minimum of 0.15 um
  sky130:
    value: 0.415
    least: 0.42
    says: 0.415 um is below the minimum of 0.42 um

- name: comparator_length_below_minimum
  key: comparator.preamplifier.pair.length
  names: comparator.preamplifier.pair.length
  sg13g2:
    value: 0.125
    least: 0.13
    says: 0.125 um is below the minimum of 0.13 um
  sky130:
    value: 0.145
    least: 0.15
    says: 0.145 um is below the minimum of 0.15 um

- name: comparator_pmos_length_below_minimum
  key: comparator.latch.pmos_cross.length
  names: comparator.latch.pmos_cross.length
  sg13g2:
    value: 0.125
    least: 0.13
    says: 0.125 um is below the minimum of 0.13 um
  sky130:
    value: 0.145
    least: 0.15
    says: 0.145 um is below the minimum of 0.15 um

- name: comparator_finger_off_grid
  key: comparator.preamplifier.pair.finger_width
  value: 2.0025
  names: comparator.preamplifier.pair.finger_width
  says: 2.0025 um is off the kit's 0.005 um grid

- name: comparator_no_fingers
  key: comparator.output.nor_nmos.fingers
  value: 0
  least: 1
  names: comparator.output.nor_nmos.fingers
  says: 0 is below 1

- name: comparator_fingers_not_whole
  key: comparator.output.nor_nmos.fingers
  value: 1.5
  names: comparator.output.nor_nmos.fingers
  says: 1.5 is not a whole number

- name: mirror_ratio_zero
  key: comparator.preamplifier.mirror_ratio
  value: 0
  least: 1
  names: comparator.preamplifier.mirror_ratio
  says: 0 is below 1

- name: mirror_ratio_text
  key: comparator.preamplifier.mirror_ratio
  value: four
  names: comparator.preamplifier.mirror_ratio
  says: "'four' is not a whole number"

- name: load_width_below_minimum
  key: comparator.preamplifier.load.width
  names: comparator.preamplifier.load.width
  sg13g2:
    value: 0.495
    least: 0.5
    says: 0.495 um is below the minimum of 0.5 um
  sky130:
    value: 0.345
    least: 0.35
    says: 0.345 um is below the minimum of 0.35 um

- name: load_length_below_minimum
  key: comparator.preamplifier.load.length
  value: 0.495
  least: 0.5
  names: comparator.preamplifier.load.length
  says: 0.495 um is below the minimum of 0.5 um

# res_xhigh_po is drawn at five widths alone
- name: load_width_not_drawn
  kits: [sky130]
  key: comparator.preamplifier.load.width
  value: 1.0
  names: comparator.preamplifier.load.width
  says: 1 um is not one of the kit's drawn widths 0.35, 0.69, 1.41, 2.85, 5.73 um

- name: load_key_unknown
  key: comparator.preamplifier.load.bends
  value: 2
  names: comparator.preamplifier.load.bends
  says: unknown key

- name: evaluation_current_zero
  key: comparator.latch.evaluation_current_ua
  value: 0
  names: comparator.latch.evaluation_current_ua
  says: 0 uA is not above zero

- name: evaluation_current_text
  key: comparator.latch.evaluation_current_ua
  value: fifty
  names: comparator.latch.evaluation_current_ua
  says: "'fifty' is not a number"
