"""PCell devices, wires, via stacks, straps and substrate ties for SG13G2 layouts."""

from .layers import index, layer
from .pcells import Device, Terminal, cap_cmim, new_layout, npn13g2, ntap1, ptap1, rppd, sg13_hv_nmos, sg13_hv_pmos
from .ptap import tie_beside, tie_ring, tie_row
from .route import label, manhattan, rectangle, route, via_array, via_stack, wire
from .rules import metal, via_count, wire_width
from .strap import Strap, strap
