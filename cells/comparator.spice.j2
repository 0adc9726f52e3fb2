.subckt comparator INP INN CLK OUTP OUTN IBIAS VDD VSS
* PREAMPLIFIER
* pre_p follows INP, pre_n follows INN
XPA pre_n INP tail VSS {{ nmos(preamplifier.pair) }}
XPB pre_p INN tail VSS {{ nmos(preamplifier.pair) }}
XRA VDD pre_n VSS {{ resistor(preamplifier.load) }}
XRB VDD pre_p VSS {{ resistor(preamplifier.load) }}
XMR IBIAS IBIAS VSS VSS {{ nmos(preamplifier.mirror) }}
XMT tail IBIAS VSS VSS {{ nmos(preamplifier.mirror, fingers=preamplifier.mirror.fingers * preamplifier.mirror_ratio) }}

* STRONGARM LATCH
* latch_p stays high when INP was above INN
XLA drain_n pre_p latch_tail VSS {{ nmos(latch.input) }}
XLB drain_p pre_n latch_tail VSS {{ nmos(latch.input) }}
XLT latch_tail CLK VSS VSS {{ nmos(latch.tail) }}
XNA latch_n latch_p drain_n VSS {{ nmos(latch.nmos_cross) }}
XNB latch_p latch_n drain_p VSS {{ nmos(latch.nmos_cross) }}
XQA latch_n latch_p VDD VDD {{ pmos(latch.pmos_cross) }}
XQB latch_p latch_n VDD VDD {{ pmos(latch.pmos_cross) }}
XSA latch_n CLK VDD VDD {{ pmos(latch.reset) }}
XSB latch_p CLK VDD VDD {{ pmos(latch.reset) }}
XSC drain_n CLK VDD VDD {{ pmos(latch.reset) }}
XSD drain_p CLK VDD VDD {{ pmos(latch.reset) }}

* INVERTERS
* set_p rises when latch_n falls
XIPN set_p latch_n VSS VSS {{ nmos(output.inverter_nmos) }}
XIPP set_p latch_n VDD VDD {{ pmos(output.inverter_pmos) }}
XINN set_n latch_p VSS VSS {{ nmos(output.inverter_nmos) }}
XINP set_n latch_p VDD VDD {{ pmos(output.inverter_pmos) }}

* SR LATCH
* Two NOR gates, each with its set input on the PMOS next to VDD so that both inverters see the same load
XOPA OUTP set_n VSS VSS {{ nmos(output.nor_nmos) }}
XOPB OUTP OUTN VSS VSS {{ nmos(output.nor_nmos) }}
XOPC stack_p set_n VDD VDD {{ pmos(output.nor_pmos) }}
XOPD OUTP OUTN stack_p VDD {{ pmos(output.nor_pmos) }}
XONA OUTN set_p VSS VSS {{ nmos(output.nor_nmos) }}
XONB OUTN OUTP VSS VSS {{ nmos(output.nor_nmos) }}
XONC stack_n set_p VDD VDD {{ pmos(output.nor_pmos) }}
XOND OUTN OUTP stack_n VDD {{ pmos(output.nor_pmos) }}
.ends
