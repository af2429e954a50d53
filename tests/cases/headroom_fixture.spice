* headroom fixture: npn13G2 devices at set currents and VCE, for the headroom bench's own test
.subckt ldd_out VCC GND ISET INP INN OUTP OUTN VREP VCCL
Rvrep_top VCC VREP 10k
Rvrep_bottom VREP GND 10k
Riset ISET GND 1k
Rinp INP GND 10k
Rinn INN GND 10k
Routp OUTP GND 1k
Routn OUTN GND 1k
Rvccl VCCL GND 1k
* conducting, 11 uA: VCE about 0.62 V
XQa CA BA EA GND npn13G2 Nx=1
Vca CA GND 1.0
Vba BA GND 0.95
Ia EA GND 11u
* not conducting, 9 uA: VCE about 0.20 V, below every conducting one
XQb CB BB EB GND npn13G2 Nx=1
Vcb CB GND 0.55
Vbb BB GND 0.95
Ib EB GND 9u
* conducting, 1 mA: VCE about 0.45 V, the lowest conducting one
XQc CC BC EC GND npn13G2 Nx=1
Vcc_c CC GND 1.3
Vbc BC GND 1.7
Ic EC GND 1m
* not conducting: VCE about 1.2 V, the highest of all
XQd CD BD ED GND npn13G2 Nx=1
Vcd CD GND 1.6
Vbd BD GND 0.95
Id ED GND 1u
.ends ldd_out
