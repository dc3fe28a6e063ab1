** one finger of each edge device of the shrink element
.subckt tdc_shrink_cell in vbias out vdd vss
*.PININFO in:I vbias:I out:O vdd:B vss:B
XM1 mid in vdd vdd sg13_lv_pmos w=2u l=0.22u ng=1 m=1 as=0.68p ad=0.38p
+ ps=4.68u pd=2.38u
XM3 mid in tail_a vss sg13_lv_nmos w=1.25u l=0.22u ng=1 m=1 as=0.425p ad=0.2375p ps=3.18u pd=1.63u
XM5 tail_a vbias vss vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XM7 out mid vdd vdd sg13_lv_pmos w=2u l=0.22u ng=1 m=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
XM9 out mid tail_b vss sg13_lv_nmos w=1.25u l=0.22u ng=1 m=1 as=0.425p ad=0.2375p ps=3.18u pd=1.63u
XM11 tail_b vdd vss vss sg13_lv_nmos w=22u l=0.13u ng=4 m=1 as=7.48p ad=4.18p ps=30.86u pd=23.52u
C1 mid vss 3f m=1
.ends
