.subckt {{ name }} DA DB GA GB S B
XA DA GA S B {{ models[device] }} w={{ (finger_width * fingers) | um }} l={{ length | um }} {{ fingers_parameter }}={{ fingers }}
XB DB GB S B {{ models[device] }} w={{ (finger_width * fingers) | um }} l={{ length | um }} {{ fingers_parameter }}={{ fingers }}
{% for side in ["L", "R"] %}
{% for i in range(dummies) %}
XD{{ side }}{{ i }} S B S B {{ models[device] }} w={{ finger_width | um }} l={{ length | um }} {{ fingers_parameter }}=1
{% endfor %}
{% endfor %}
.ends
