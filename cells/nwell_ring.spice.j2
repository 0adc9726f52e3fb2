.subckt {{ name }} VDD
.ends
