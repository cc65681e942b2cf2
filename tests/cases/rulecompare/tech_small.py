# Small stand-in for ihp/tech.py of ihp-gdsfactory, read by tests/test_rulecompare.py
# It imports gdsfactory like the real module, so it can only be read with ast.

import gdsfactory as gf
from gdsfactory.technology import LayerMap
from gdsfactory.typings import Layer
from pydantic import BaseModel

nm = 1e-3


class LayerMapIHP(LayerMap):
    Activdrawing: Layer = (1, 0)
    GatPolypin: Layer = (5, 3)          # ours and section 2: (5, 2)
    Metal1drawing: Layer = (8, 0)
    Metal1pin: Layer = (8, 2)
    PWellblock: Layer = (46, 21)
    prBoundaryboundary: Layer = (189, 4)
    Exchange0drawing: Layer = (190, 0)  # not one of ours


class TechIHP(BaseModel):
    grid: float = 0.005
    cont_size: float = 0.16
    cont_spacing: float = 0.20          # above ours, Cnt.b 0.18
    metal1_width: float = 0.14          # below ours, M1.a 0.16
    cont_b1_nr: float = 4.0
    ptap1_max_size: float = 10_000_000.0
    pin_length: float = 10 * nm         # not shared: no literal, but never compared
