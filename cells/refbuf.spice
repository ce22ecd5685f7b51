* REFERENCE BUFFER
.subckt refbuf ref_in ref vdd vss
* INPUT STAGE
* small, so the pad or clock tree sees about 5 fF
xmn1 refb ref_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 refb ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT STAGE
* fan-out of four into about 80 fF (four inv_2 inputs, propath and 30 fF of wire)
xmn2 ref refb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp2 ref refb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* WIRE
cw1 refb vss 3f  $ wire estimate
.ends refbuf
