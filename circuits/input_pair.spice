.subckt input_pair inp inn d1 d2 tail
* wells on the tail kill body effect and keep the supply off the gates
xm1 d1 inp tail tail sg13_lv_pmos w=96u l=0.3u ng=12  ; gm near 3 mS at 150 uA, gm/Id about 20
xm2 d2 inn tail tail sg13_lv_pmos w=96u l=0.3u ng=12  ; matched half, gate on VREF03
.ends input_pair
