# Cell generators

from . import a22oi_1, ebufn_2, fill, latbit_1, nand3_1, tap_1, wgate_1

GENERATORS = {
    "kuslice__tap_1": tap_1.build,
    "kuslice__fill_1": lambda: fill.build(1),
    "kuslice__fill_2": lambda: fill.build(2),
    "kuslice__nand3_1": nand3_1.build,
    "kuslice__latbit_1": latbit_1.build,
    "kuslice__a22oi_1": a22oi_1.build,
    "kuslice__wgate_1": wgate_1.build,
    "kuslice__ebufn_2": ebufn_2.build,
}
