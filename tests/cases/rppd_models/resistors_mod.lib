* rppd, cut down to what apvet.cml reads
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0 ps=0.18e-6 m=1
+weff=w+0.01e-6
+leff=(b+1)*l
+rzspec=50e-6
+rz=rzspec/w
NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.02
+rc=rz
.ends rppd
