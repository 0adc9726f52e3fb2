.subckt {{ name }} VSS
XM VSS VSS VSS VSS {{ models["nmos"] }} w={{ (finger_width * fingers) | um }} l={{ length | um }} {{ fingers_parameter }}={{ fingers }}
.ends
