* pi model, series loss set for q at f, shunt parasitics to substrate
.subckt nqc_coil p n l=2n q=10 f=4g cpar=15f
Ls p mid {l}
Rs mid n {6.2832*f*l/q}
* substrate shunt, oxide cap with lossy substrate
Cp1 p sub1 {cpar}
Rp1 sub1 0 500
Cp2 n sub2 {cpar}
Rp2 sub2 0 500
.ends nqc_coil
