* four instances in the form of the Hdl21 netlist: one input device, two latch NMOS and the tail
.SUBCKT two_groups
+ VDD VSS INP dip sa_n sa_p

xminp1
+ dip INP VSS VSS 
+ sg13_lv_nmos
+ w='12u' l='1u' ng='6' m='1' 

xmlatch_np
+ sa_n sa_p dip VSS 
+ sg13_lv_nmos
+ w='4u' l='0.26u' ng='2' m='1' 

xmlatch_nn
+ sa_p sa_n dip VSS 
+ sg13_lv_nmos
+ w='4u' l='0.26u' ng='2' m='1' 

xmtail
+ dip INP VSS VSS 
+ sg13_lv_nmos
+ w='8u' l='0.13u' ng='4' m='1' 

.ENDS
