.subckt {{ name }} D G S VSS
XM D G S VSS {{ models["nmos"] }} w={{ (finger_width * fingers) | um }} l={{ length | um }} {{ fingers_parameter }}={{ fingers }}
.ends
