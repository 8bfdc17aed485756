.subckt fr_mirror IN OUT CAS VSS offset={stub_offset} slope={stub_slope} knee={stub_knee} drop={stub_drop}
* ratio error in percent, plus drop below the knee
bout OUT VSS i = 20u * (1 + (offset + slope * (v(OUT, VSS) - 1) + (v(OUT, VSS) < knee ? drop : 0)) / 100)

rin IN VSS 100k
rcas CAS VSS 100meg
.ends
