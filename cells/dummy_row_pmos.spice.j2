.subckt {{ name }} VDD
XM VDD VDD VDD VDD {{ models["pmos"] }} w={{ (finger_width * fingers) | um }} l={{ length | um }} {{ fingers_parameter }}={{ fingers }}
.ends
