.subckt ptap_ring VSS
.ends
