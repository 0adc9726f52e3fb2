* ptap_ring, extracted by Magic
.subckt ptap_ring VSS
.ends ptap_ring
