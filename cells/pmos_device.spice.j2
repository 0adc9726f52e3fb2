.subckt {{ name }} D G S VDD
XM D G S VDD {{ models["pmos"] }} w={{ (finger_width * fingers) | um }} l={{ length | um }} {{ fingers_parameter }}={{ fingers }}
.ends
