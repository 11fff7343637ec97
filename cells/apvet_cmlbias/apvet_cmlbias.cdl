* apvet_cmlbias: NMOS current-mirror bias for the MOS CML cells
.SUBCKT apvet_cmlbias IREF VBN VDD VSS
* mirror diode, five tail units of two fingers
MDIODE IREF IREF VSS VSS sg13_lv_nmos W=1.25u L=0.5u m=10
* strap, always on, so IREF and VBN are two nets
MSTRAP IREF VDD VBN VSS sg13_lv_nmos W=1u L=0.13u m=8
.ENDS apvet_cmlbias
