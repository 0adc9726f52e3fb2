.subckt {{ name }} VSS
.ends
