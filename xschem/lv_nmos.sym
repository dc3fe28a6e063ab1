v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m"
template="name=M1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 2.5 -15 2.5 15 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 -20 0 2 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 19.921875 -0.078125 20.078125 0.078125 {name=B dir=in}
P 4 4 15 20 20 17.5 15 15 15 20 {fill=true}
T {@name} 5 -30 0 1 0.2 0.2 {}
T {w=@w l=@l} 31.25 -26.25 0 0 0.2 0.2 {layer=13}
T {as=@as ad=@ad} 31.25 -12.5 0 0 0.15 0.15 {layer=13}
T {ps=@ps pd=@pd} 31.25 0 0 0 0.15 0.15 {layer=13}
