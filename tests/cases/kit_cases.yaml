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

# KIT NAMES
- name: kit_unknown
  key: kit
  value: nokit
  names: kit
  says: nokit

- name: signoff_kit_other
  key: signoff_kit
  value: sky130
  names: signoff_kit
  says: ihp-sg13g2

# SIZES BELOW THE MINIMUM
- name: length_below_minimum
  key: primitives.diffpair.length
  value: 0.125
  names: primitives.diffpair.length
  says: minimum

# The loader's least finger is 1.29 um, three metal2 straps over the diffusion
- name: finger_width_below_minimum
  key: primitives.diffpair.finger_width
  value: 1.285
  names: primitives.diffpair.finger_width
  says: minimum

# The least tap is 0.3 um, one contact and its diffusion enclosure on both sides
- name: tap_width_below_minimum
  key: primitives.ptap_ring.tap_width
  value: 0.295
  names: primitives.ptap_ring.tap_width
  says: minimum

- name: inner_width_below_minimum
  key: primitives.ptap_ring.inner_width
  value: 0.145
  names: primitives.ptap_ring.inner_width
  says: minimum

# SIZES OFF THE GRID
- name: length_off_grid
  key: primitives.diffpair.length
  value: 0.131
  names: primitives.diffpair.length
  says: grid

- name: finger_width_off_grid
  key: primitives.diffpair.finger_width
  value: 1.502
  names: primitives.diffpair.finger_width
  says: grid

- name: tap_width_off_grid
  key: primitives.ptap_ring.tap_width
  value: 0.361
  names: primitives.ptap_ring.tap_width
  says: grid

- name: inner_height_off_grid
  key: primitives.ptap_ring.inner_height
  value: 3.001
  names: primitives.ptap_ring.inner_height
  says: grid

# FINGERS THE PCELL CANNOT CONTACT
# 0.295 um is on the grid but under 0.3 um and no multiple of 10 nm. Its neighbour
# 0.29 um is a multiple of 10 nm and is refused only for being under the minimum.
- name: finger_width_uncontacted
  key: primitives.diffpair.finger_width
  value: 0.295
  names: primitives.diffpair.finger_width
  says: contacts

- name: finger_width_contacted_below_minimum
  key: primitives.diffpair.finger_width
  value: 0.29
  names: primitives.diffpair.finger_width
  says: minimum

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
  value: $PDK_ROOT/ihp-sg13g2
  environment: {PDK_ROOT: null}
  names: path
  says: $PDK_ROOT

- name: path_not_a_kit
  key: path
  value: $PDK_ROOT
  names: path
  says: missing from the kit

# VALUES OF THE WRONG TYPE
- name: length_string
  key: primitives.diffpair.length
  value: "0.13"
  names: primitives.diffpair.length
  says: not a number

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

- name: common_mode_string
  key: specification.common_mode_v
  value: "0.60"
  names: specification.common_mode_v
  says: not a number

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

- name: supply_out_of_order
  key: specification.supply_v.minimum
  value: 1.25
  names: specification.supply_v
  says: minimum < nominal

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
