.subckt {{ name }} IN OUT S B
XR IN IN S B {{ models["nmos"] }} w={{ (finger_width * fingers) | um }} l={{ length | um }} {{ fingers_parameter }}={{ fingers }}
XO OUT IN S B {{ models["nmos"] }} w={{ (finger_width * fingers * ratio) | um }} l={{ length | um }} {{ fingers_parameter }}={{ fingers * ratio }}
{% for side in ["L", "R"] %}
{% for i in range(dummies) %}
XD{{ side }}{{ i }} S B S B {{ models["nmos"] }} w={{ finger_width | um }} l={{ length | um }} {{ fingers_parameter }}=1
{% endfor %}
{% endfor %}
.ends
