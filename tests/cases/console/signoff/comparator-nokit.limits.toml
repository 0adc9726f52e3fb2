[[spec]]
name = "offset"
figure = "offset.offset_mv"
unit = "mV"
about = "input-referred offset, one sigma over 40 mismatch samples"
max = 6

[[spec]]
name = "area"
figure = "area_um2"
unit = "um2"
about = "area"
max = 1200
