* A small netlist in the form that signoff supplies, for the device groups' tests
.subckt brokaw_core c1 c2 vref g5 g4 g3 g2 g1 vss
Cw0 c1 c2 1.9e-14
X1 c1 vref e1 vss npn13g2 Nx=1 selft=0
X2 c2 vref e vss npn13g2 Nx=1 selft=0
X3 d1 d1 d2 vss npn13g2 Nx=1 selft=0
X4 vss vss vss vss npn13g2 Nx=1 selft=0
X5 e1 r1 vss rppd l=15.2u w=2u b=0
X6 vref d1 vss rhigh l=200u w=0.5u b=0
.ends brokaw_core
.subckt load_mirror vdd vss x y c1 c2 vref vcas vcg rst rstb
xmp2 y y s2 vdd sg13_hv_pmos w=14u l=3.5u $ a remark
xrs2_0 vdd s2 vss rppd w=1u l=88u b=0
xmc2 y vcg c2 vss sg13_hv_nmos w=10u l=1u
xrsc_0 vdd sc vss rppd w=1u l=176u b=0
xmux x rstb vdd vdd sg13_hv_pmos w=0.5u l=1u
xcg vcg vss cap_cmim w=32u l=32u
.ends load_mirror
.subckt error_amplifier vdd vss x y z vref nb c1 rst
xma1_0 z x sa vdd sg13_hv_pmos w=2u l=2.5u
xmn1 z nb vss vss sg13_hv_nmos w=6u l=4u
xmnf vdd z vref vss sg13_hv_nmos w=10u l=1u
.ends error_amplifier
