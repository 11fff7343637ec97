* apvet_cmllatch: MOS CML D latch, Q follows D while CLK is high
.SUBCKT apvet_cmllatch D DB CLK CLKB Q QB VBN VDD VSS
* loads, rppd 0.5 x 3.79 um, 2.06 kohm typical and 1.87 kohm at the bcs spread
XRL1 VDD QB VSS rppd w=0.5u l=3.79u b=0 m=1
XRL2 VDD Q VSS rppd w=0.5u l=3.79u b=0 m=1
* data pair
MD1 QB D SD VSS sg13_lv_nmos W=1.25u L=0.13u m=8
MD2 Q DB SD VSS sg13_lv_nmos W=1.25u L=0.13u m=8
* keeper, cross-coupled
MK1 QB Q SK VSS sg13_lv_nmos W=1.25u L=0.13u m=16
MK2 Q QB SK VSS sg13_lv_nmos W=1.25u L=0.13u m=16
* clock pair
MC1 SD CLK TAIL VSS sg13_lv_nmos W=1.25u L=0.13u m=16
MC2 SK CLKB TAIL VSS sg13_lv_nmos W=1.25u L=0.13u m=16
* tail, 20 units of two fingers mirrored from apvet_cmlbias
MTAIL TAIL VBN VSS VSS sg13_lv_nmos W=1.25u L=0.5u m=40
.ENDS apvet_cmllatch
