.subckt {{ name }} DA DB S B
XA DA DB S B {{ models["pmos"] }} w={{ (finger_width * fingers) | um }} l={{ length | um }} {{ fingers_parameter }}={{ fingers }}
XB DB DA S B {{ models["pmos"] }} w={{ (finger_width * fingers) | um }} l={{ length | um }} {{ fingers_parameter }}={{ fingers }}
{% for side in ["L", "R"] %}
{% for i in range(dummies) %}
XD{{ side }}{{ i }} S B S B {{ models["pmos"] }} w={{ finger_width | um }} l={{ length | um }} {{ fingers_parameter }}=1
{% endfor %}
{% endfor %}
.ends
