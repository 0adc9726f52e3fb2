# Each case edits one key of a good kit and runs on every kit, or only on those named
# under kits. A mapping under a kit's name gives that kit its own fields, where the
# kits' limits differ. A case with least is one grid step (or one finger) under that
# limit, a case with most one grid step over it, and a second test loads the kit with
# the key at that limit, which must pass.

# MISSING AND UNKNOWN KEYS
- name: top_missing
  key: path
  delete: true
  names: path
  says: missing

- name: top_unknown
  key: version
  value: 2
  names: version
  says: unknown

- name: specification_missing
  key: specification.load_ff
  delete: true
  names: specification.load_ff
  says: missing

- name: specification_unknown
  key: specification.jitter_ps
  value: 1
  names: specification.jitter_ps
  says: unknown

- name: supply_missing
  key: specification.supply_v.nominal
  delete: true
  names: specification.supply_v.nominal
  says: missing

- name: clock_unknown
  key: specification.clock.phase
  value: 0
  names: specification.clock.phase
  says: unknown

- name: limits_missing
  key: specification.limits
  delete: true
  names: specification.limits
  says: missing

- name: limit_bound_missing
  key: specification.limits.delay.max
  delete: true
  names: specification.limits.delay
  says: max

- name: limit_unknown
  key: specification.limits.delay.typical
  value: 500
  names: specification.limits.delay.typical
  says: unknown

- name: primitive_missing
  key: primitives.ptap_ring
  delete: true
  names: primitives.ptap_ring
  says: missing

- name: primitive_unknown
  key: primitives.inductor
  value: {turns: 2}
  names: primitives.inductor
  says: unknown

- name: diffpair_missing
  key: primitives.diffpair.fingers
  delete: true
  names: primitives.diffpair.fingers
  says: missing

- name: diffpair_unknown
  key: primitives.diffpair.width
  value: 1.5
  names: primitives.diffpair.width
  says: unknown

- name: ptap_ring_missing
  key: primitives.ptap_ring.tap_width
  delete: true
  names: primitives.ptap_ring.tap_width
  says: missing

- name: device_cell_missing
  key: primitives.pmos_device
  delete: true
  names: primitives.pmos_device
  says: missing

- name: nmos_device_key_missing
  key: primitives.nmos_device.length
  delete: true
  names: primitives.nmos_device.length
  says: missing

- name: pmos_device_key_missing
  key: primitives.pmos_device.fingers
  delete: true
  names: primitives.pmos_device.fingers
  says: missing

# A device cell's kind is fixed by its name, so it takes no device key
- name: nmos_device_device_unknown
  key: primitives.nmos_device.device
  value: pmos
  names: primitives.nmos_device.device
  says: unknown

- name: pmos_device_key_unknown
  key: primitives.pmos_device.dummies
  value: 1
  names: primitives.pmos_device.dummies
  says: unknown

# The only ring type is ptap, which holds nmos devices
- name: ring_for_other_device
  key: primitives.diffpair.device
  value: pmos
  names: primitives.diffpair.ring
  says: holds nmos devices

# KIT NAMES
- name: kit_unknown
  key: kit
  value: nokit
  names: kit
  says: nokit

- name: signoff_kit_other
  key: signoff_kit
  names: signoff_kit
  sg13g2: {value: sky130, says: "'sky130' is not 'ihp-sg13g2'"}
  sky130: {value: ihp-sg13g2, says: "'ihp-sg13g2' is not 'sky130'"}

# SIZES BELOW THE MINIMUM
- name: length_below_minimum
  key: primitives.diffpair.length
  names: primitives.diffpair.length
  says: minimum
  sg13g2: {value: 0.125, least: 0.13}
  sky130: {value: 0.145, least: 0.15}

# The least diffpair finger holds three metal2 straps and the two spaces between them.
# A strap is one via1 and its endcaps: 0.19 + 2 * 0.05 um on SG13G2, 0.15 + 2 * 0.085 um
# on SKY130, with metal2 spaces of 0.21 and 0.14 um.
- name: finger_width_below_minimum
  key: primitives.diffpair.finger_width
  names: primitives.diffpair.finger_width
  says: minimum
  sg13g2: {value: 1.285, least: 1.29}
  sky130: {value: 1.235, least: 1.24}

# The least tap is one contact and its diffusion enclosure on both sides:
# 0.16 + 2 * 0.07 um on SG13G2, 0.17 + 2 * 0.12 um on SKY130
- name: tap_width_below_minimum
  key: primitives.ptap_ring.tap_width
  names: primitives.ptap_ring.tap_width
  says: minimum
  sg13g2: {value: 0.295, least: 0.3}
  sky130: {value: 0.405, least: 0.41}

# The least inside of a ring is the least diffusion width, 0.15 um on both kits
- name: inner_width_below_minimum
  key: primitives.ptap_ring.inner_width
  value: 0.145
  least: 0.15
  names: primitives.ptap_ring.inner_width
  says: minimum

- name: nmos_device_length_below_minimum
  key: primitives.nmos_device.length
  names: primitives.nmos_device.length
  says: minimum
  sg13g2: {value: 0.125, least: 0.13}
  sky130: {value: 0.145, least: 0.15}

- name: pmos_device_length_below_minimum
  key: primitives.pmos_device.length
  names: primitives.pmos_device.length
  says: minimum
  sg13g2: {value: 0.125, least: 0.13}
  sky130: {value: 0.145, least: 0.15}

# The least device-cell finger holds two metal2 straps (D and S) and the space between
# them, which is more than each kit's least transistor width
- name: nmos_device_finger_width_below_minimum
  key: primitives.nmos_device.finger_width
  names: primitives.nmos_device.finger_width
  says: minimum
  sg13g2: {value: 0.785, least: 0.79}
  sky130: {value: 0.775, least: 0.78}

- name: pmos_device_finger_width_below_minimum
  key: primitives.pmos_device.finger_width
  names: primitives.pmos_device.finger_width
  says: minimum
  sg13g2: {value: 0.785, least: 0.79}
  sky130: {value: 0.775, least: 0.78}

# SIZES OFF THE GRID
# Both kits draw on a 5 nm grid; each value is 1 or 2 nm off a good one
- name: length_off_grid
  key: primitives.diffpair.length
  names: primitives.diffpair.length
  says: grid
  sg13g2: {value: 0.131}
  sky130: {value: 0.151}

- name: finger_width_off_grid
  key: primitives.diffpair.finger_width
  value: 1.502
  names: primitives.diffpair.finger_width
  says: grid

- name: tap_width_off_grid
  key: primitives.ptap_ring.tap_width
  names: primitives.ptap_ring.tap_width
  says: grid
  sg13g2: {value: 0.361}
  sky130: {value: 0.451}

- name: inner_height_off_grid
  key: primitives.ptap_ring.inner_height
  value: 3.001
  names: primitives.ptap_ring.inner_height
  says: grid

- name: nmos_device_length_off_grid
  key: primitives.nmos_device.length
  names: primitives.nmos_device.length
  says: grid
  sg13g2: {value: 0.131}
  sky130: {value: 0.151}

- name: pmos_device_length_off_grid
  key: primitives.pmos_device.length
  names: primitives.pmos_device.length
  says: grid
  sg13g2: {value: 0.131}
  sky130: {value: 0.151}

- name: nmos_device_finger_width_off_grid
  key: primitives.nmos_device.finger_width
  value: 1.001
  names: primitives.nmos_device.finger_width
  says: grid

- name: pmos_device_finger_width_off_grid
  key: primitives.pmos_device.finger_width
  value: 1.001
  names: primitives.pmos_device.finger_width
  says: grid

# SIZES ABOVE THE GREATEST
# A finger may run 1 um less than the kit's latch-up distance from its tap: LU_b and
# LU_a are 20 um on SG13G2, LU.2 and LU.3 15 um on SKY130. The diffpair's ring taps
# both ends of a finger, the device cells' strip only one.
- name: finger_width_above_greatest
  key: primitives.diffpair.finger_width
  names: primitives.diffpair.finger_width
  says: latch-up
  sg13g2: {value: 38.005, most: 38.0}
  sky130: {value: 28.005, most: 28.0}

- name: nmos_device_finger_width_above_greatest
  key: primitives.nmos_device.finger_width
  names: primitives.nmos_device.finger_width
  says: latch-up
  sg13g2: {value: 19.005, most: 19.0}
  sky130: {value: 14.005, most: 14.0}

- name: pmos_device_finger_width_above_greatest
  key: primitives.pmos_device.finger_width
  names: primitives.pmos_device.finger_width
  says: latch-up
  sg13g2: {value: 19.005, most: 19.0}
  sky130: {value: 14.005, most: 14.0}

# FINGERS THE PCELL CANNOT CONTACT
# Only the SG13G2 PCells leave a finger uncontacted. 0.295 um is on the grid but under
# 0.3 um and no multiple of 10 nm. Its neighbour 0.29 um is a multiple of 10 nm and is
# refused only for being under the minimum.
- name: finger_width_uncontacted
  kits: [sg13g2]
  key: primitives.diffpair.finger_width
  value: 0.295
  names: primitives.diffpair.finger_width
  says: contacts

- name: finger_width_contacted_below_minimum
  kits: [sg13g2]
  key: primitives.diffpair.finger_width
  value: 0.29
  names: primitives.diffpair.finger_width
  says: minimum

- name: nmos_device_finger_width_uncontacted
  kits: [sg13g2]
  key: primitives.nmos_device.finger_width
  value: 0.295
  names: primitives.nmos_device.finger_width
  says: contacts

# PATTERNS AND FINGER COUNTS
- name: fingers_not_split_by_pattern
  key: primitives.diffpair.fingers
  value: 6
  names: primitives.diffpair.fingers
  says: split

- name: fingers_below_two
  key: primitives.diffpair.fingers
  value: 0
  names: primitives.diffpair.fingers
  says: below

- name: nmos_device_fingers_none
  key: primitives.nmos_device.fingers
  value: 0
  least: 1
  names: primitives.nmos_device.fingers
  says: below

- name: pmos_device_fingers_none
  key: primitives.pmos_device.fingers
  value: 0
  least: 1
  names: primitives.pmos_device.fingers
  says: below

# ABAB repeated along one row leaves A one unit left of B, so its centroids never meet
- name: pattern_not_centred
  key: primitives.diffpair.pattern
  value: ABAB
  names: primitives.diffpair.pattern
  says: centroid

- name: pattern_unequal
  key: primitives.diffpair.pattern
  value: ABBAB
  names: primitives.diffpair.pattern
  says: as many

- name: pattern_other_letter
  key: primitives.diffpair.pattern
  value: ABBC
  names: primitives.diffpair.pattern
  says: A and B

- name: pattern_lower_case
  key: primitives.diffpair.pattern
  value: abba
  names: primitives.diffpair.pattern
  says: A and B

- name: dummies_none
  key: primitives.diffpair.dummies
  value: 0
  names: primitives.diffpair.dummies
  says: below

# KIT PATHS
- name: path_absent
  key: path
  value: $PDK_ROOT/nokit
  names: path
  says: does not exist

# An environment entry of null unsets the variable. Without PDK_ROOT the path keeps
# its $PDK_ROOT unexpanded and names no folder.
- name: path_without_pdk_root
  key: path
  environment: {PDK_ROOT: null}
  names: path
  says: $PDK_ROOT
  sg13g2: {value: $PDK_ROOT/ihp-sg13g2}
  sky130: {value: $PDK_ROOT/sky130A}

- name: path_not_a_kit
  key: path
  value: $PDK_ROOT
  names: path
  says: missing from the kit

# VALUES OF THE WRONG TYPE
- name: length_string
  key: primitives.diffpair.length
  names: primitives.diffpair.length
  says: not a number
  sg13g2: {value: "0.13"}
  sky130: {value: "0.15"}

- name: finger_width_bool
  key: primitives.diffpair.finger_width
  value: true
  names: primitives.diffpair.finger_width
  says: not a number

- name: fingers_bool
  key: primitives.diffpair.fingers
  value: true
  names: primitives.diffpair.fingers
  says: whole number

- name: fingers_float
  key: primitives.diffpair.fingers
  value: 4.0
  names: primitives.diffpair.fingers
  says: whole number

- name: dummies_string
  key: primitives.diffpair.dummies
  value: "1"
  names: primitives.diffpair.dummies
  says: whole number

- name: device_number
  key: primitives.diffpair.device
  value: 5
  names: primitives.diffpair.device
  says: not a name

- name: nmos_device_not_a_mapping
  key: primitives.nmos_device
  value: 5
  names: primitives.nmos_device
  says: mapping

- name: nmos_device_length_string
  key: primitives.nmos_device.length
  names: primitives.nmos_device.length
  says: not a number
  sg13g2: {value: "0.13"}
  sky130: {value: "0.15"}

- name: pmos_device_finger_width_bool
  key: primitives.pmos_device.finger_width
  value: true
  names: primitives.pmos_device.finger_width
  says: not a number

- name: nmos_device_fingers_float
  key: primitives.nmos_device.fingers
  value: 2.0
  names: primitives.nmos_device.fingers
  says: whole number

- name: pmos_device_fingers_string
  key: primitives.pmos_device.fingers
  value: "2"
  names: primitives.pmos_device.fingers
  says: whole number

- name: common_mode_string
  key: specification.common_mode_v
  names: specification.common_mode_v
  says: not a number
  sg13g2: {value: "0.60"}
  sky130: {value: "1.20"}

- name: limit_bool
  key: specification.limits.offset.max
  value: true
  names: specification.limits.offset.max
  says: not a number

- name: stretch_string
  key: specification.limits.kickback.stretch
  value: "yes"
  names: specification.limits.kickback.stretch
  says: true or false

- name: supply_not_finite
  key: specification.supply_v.maximum
  value: .nan
  names: specification.supply_v.maximum
  says: finite

# The least supply set just over the nominal one
- name: supply_out_of_order
  key: specification.supply_v.minimum
  names: specification.supply_v
  says: minimum < nominal
  sg13g2: {value: 1.25}
  sky130: {value: 1.85}

# ORDER OF RANGES AND BOUNDS
- name: temperature_swapped
  key: specification.temperature_c.maximum
  value: -50
  names: specification.temperature_c
  says: minimum < nominal < maximum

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
  says: missing

- name: bias_current_zero
  key: specification.bias_current_ua
  value: 0
  names: specification.bias_current_ua
  says: not above zero

- name: comparator_missing
  key: comparator
  delete: true
  names: comparator
  says: missing

- name: comparator_stage_unknown
  key: comparator.buffer
  value: {gain: 2}
  names: comparator.buffer
  says: unknown

- name: comparator_device_missing
  key: comparator.latch.tail
  delete: true
  names: comparator.latch.tail
  says: missing

- name: comparator_device_key_unknown
  key: comparator.latch.tail.width
  value: 1.0
  names: comparator.latch.tail.width
  says: unknown

- name: comparator_size_not_a_mapping
  key: comparator.output.nor_pmos
  value: 1.0
  names: comparator.output.nor_pmos
  says: mapping

# The least widths are the model bins' least, 0.15 um on SG13G2 and 0.36 (NMOS) and
# 0.42 um (PMOS) on SKY130
- name: comparator_nmos_finger_below_minimum
  key: comparator.latch.input.finger_width
  names: comparator.latch.input.finger_width
  says: minimum
  sg13g2: {value: 0.145, least: 0.15}
  sky130: {value: 0.355, least: 0.36}

- name: comparator_pmos_finger_below_minimum
  key: comparator.latch.reset.finger_width
  names: comparator.latch.reset.finger_width
  says: minimum
  sg13g2: {value: 0.145, least: 0.15}
  sky130: {value: 0.415, least: 0.42}

- name: comparator_length_below_minimum
  key: comparator.preamplifier.pair.length
  names: comparator.preamplifier.pair.length
  says: minimum
  sg13g2: {value: 0.125, least: 0.13}
  sky130: {value: 0.145, least: 0.15}

- name: comparator_pmos_length_below_minimum
  key: comparator.latch.pmos_cross.length
  names: comparator.latch.pmos_cross.length
  says: minimum
  sg13g2: {value: 0.125, least: 0.13}
  sky130: {value: 0.145, least: 0.15}

- name: comparator_finger_off_grid
  key: comparator.preamplifier.pair.finger_width
  value: 2.0025
  names: comparator.preamplifier.pair.finger_width
  says: off the kit's

- name: comparator_no_fingers
  key: comparator.output.nor_nmos.fingers
  value: 0
  least: 1
  names: comparator.output.nor_nmos.fingers
  says: below 1

- name: comparator_fingers_not_whole
  key: comparator.output.nor_nmos.fingers
  value: 1.5
  names: comparator.output.nor_nmos.fingers
  says: whole number

- name: mirror_ratio_zero
  key: comparator.preamplifier.mirror_ratio
  value: 0
  least: 1
  names: comparator.preamplifier.mirror_ratio
  says: below 1

- name: mirror_ratio_text
  key: comparator.preamplifier.mirror_ratio
  value: four
  names: comparator.preamplifier.mirror_ratio
  says: whole number

- name: load_width_below_minimum
  key: comparator.preamplifier.load.width
  names: comparator.preamplifier.load.width
  says: minimum
  sg13g2: {value: 0.495, least: 0.5}
  sky130: {value: 0.345, least: 0.35}

- name: load_length_below_minimum
  key: comparator.preamplifier.load.length
  value: 0.495
  least: 0.5
  names: comparator.preamplifier.load.length
  says: minimum

# res_xhigh_po is drawn at five widths alone
- name: load_width_not_drawn
  kits: [sky130]
  key: comparator.preamplifier.load.width
  value: 1.0
  names: comparator.preamplifier.load.width
  says: drawn widths

- name: load_key_unknown
  key: comparator.preamplifier.load.bends
  value: 2
  names: comparator.preamplifier.load.bends
  says: unknown

- name: evaluation_current_zero
  key: comparator.latch.evaluation_current_ua
  value: 0
  names: comparator.latch.evaluation_current_ua
  says: not above zero

- name: evaluation_current_text
  key: comparator.latch.evaluation_current_ua
  value: fifty
  names: comparator.latch.evaluation_current_ua
  says: not a number
