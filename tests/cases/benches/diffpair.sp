.subckt fr_diffpair INP INN OUTP OUTN TAIL VSS vos={stub_vos} gm=200u
* drain currents from the fold into TAIL
bp OUTP TAIL i = 20u + gm * (v(INP, INN) - vos) / 2
bn OUTN TAIL i = 20u - gm * (v(INP, INN) - vos) / 2

* the bench's tail source takes the 40 uA, this only gives TAIL a dc path
rtail TAIL VSS 1k
.ends
