* stand-in for the kit's resistor mismatch models, rhigh ahead of rppd with other values
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 mm_ok=1 b=0 trise=0 m=1 sw_et=0
NR1 1 bn 2 dt res_rhigh L=l W=w m=m
.model res_rhigh r3_cmc
+smm_rsh=2.9 ; relative standard deviation for rsh [%]
+smm_w=0.031  ; absolute standard deviation for w [um]
+smm_l=0.037  ; absolute standard deviation for l [um]
.ends rhigh

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 ps=0.18e-6 trise=0 m=1 sw_et=0
NR1 1 bn 2 dt res_rppd L=l W=w m=m
.model res_rppd r3_cmc
+smm_rsh=1.7 ; relative standard deviation for rsh [%]
+smm_w=0.011  ; absolute standard deviation for w [um]
+smm_l=0.013  ; absolute standard deviation for l [um]
.ends rppd
