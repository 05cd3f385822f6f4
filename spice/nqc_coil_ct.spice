* centre-tapped pi model; l is the differential inductance, each half carries l/(2(1+k))
.subckt nqc_coil_ct p n ct l=4n k=0.5 q=10 f=2g cpar=15f
Lp p midp {l/(2*(1+k))}
Rp midp ct {6.2832*f*l/(2*q)}
Ln midn n {l/(2*(1+k))}
Rn midn ct {6.2832*f*l/(2*q)}
Kpn Lp Ln {k}
* substrate shunt, oxide cap with lossy substrate
Cp1 p sub1 {cpar}
Rs1 sub1 0 500
Cp2 n sub2 {cpar}
Rs2 sub2 0 500
.ends nqc_coil_ct
