v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 ad=@ad as=@as pd=@pd ps=@ps"
lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=1"
template="name=M1
w=0.5u
l=0.13u
ng=1
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
model=sg13_lv_nmos
spiceprefix=X
"}
V {}
S {}
E {}
L 4 5 -20 5 20 {}
L 4 20 -30 20 -15 {}
L 4 20 15 20 30 {}
L 4 0 -15 0 15 {}
L 4 5 -15 20 -15 {}
L 4 5 15 20 15 {}
L 4 -20 0 0 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
P 4 4 12 15 18 15 15 12 12 15 {fill=true}
T {@name} 25 -40 0 0 0.2 0.2 {}
T {@w/@l} 25 22 0 0 0.15 0.15 {}
