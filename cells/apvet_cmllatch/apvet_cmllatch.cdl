* apvet_cmllatch: MOS CML D latch, Q follows D while CLK is high
.SUBCKT apvet_cmllatch D DB CLK CLKB Q QB VBN VDD VSS
* loads, rppd 0.5 x 2.975 um, 1.65 kohm at the typical corner
XRL1 VDD QB VSS rppd w=0.5u l=2.975u b=0 m=1
XRL2 VDD Q VSS rppd w=0.5u l=2.975u b=0 m=1
* data pair
MD1 QB D SD VSS sg13_lv_nmos W=1.25u L=0.13u m=9
MD2 Q DB SD VSS sg13_lv_nmos W=1.25u L=0.13u m=9
* keeper, cross-coupled
MK1 QB Q SK VSS sg13_lv_nmos W=1.25u L=0.13u m=18
MK2 Q QB SK VSS sg13_lv_nmos W=1.25u L=0.13u m=18
* clock pair
MC1 SD CLK TAIL VSS sg13_lv_nmos W=1.25u L=0.13u m=18
MC2 SK CLKB TAIL VSS sg13_lv_nmos W=1.25u L=0.13u m=18
* tail, 20 units mirrored from apvet_cmlbias
MTAIL TAIL VBN VSS VSS sg13_lv_nmos W=2.5u L=0.5u m=20
.ENDS apvet_cmllatch
