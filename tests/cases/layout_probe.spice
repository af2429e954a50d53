* layout_probe: the proof cell of tats.layout
.subckt layout_probe C1 C2 B1 B2 E D G GND
XQ1 C1 B1 E GND npn13G2 Nx=10
XQ2 C2 B2 E GND npn13G2 Nx=10
XR1 E GND GND rppd w=1e-6 l=4e-6 b=0
XC1 B2 GND cap_cmim w=10e-6 l=10e-6
XM1 D G GND GND sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1
.ends layout_probe
