import os

import pya

OUTPUT = os.environ.get("DEVICES_GDS", "build/layout/devices.gds")

# NAME: (PCELL, PARAMETERS)
DEVICES = {
    "unit": ("cmim", {"w": "2u", "l": "2u"}),
    "delay_cap": ("cmim", {"w": "8u", "l": "8u"}),
    "delay_res": ("rhigh", {"w": "0.5u", "l": "50u", "b": "0"}),
    "nmos_300": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "nmos_580": ("nmos", {"w": "0.58u", "l": "0.13u", "ng": "1"}),
    "pmos_300": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "pmos_500": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "pmos_1000": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "pmos_2000": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "ptap": ("ptap1", {"w": "0.78u", "l": "0.78u"}),
}

technology = pya.Technology.technology_by_name("sg13g2")
layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
top = layout.create_cell("devices")

# One PCell at a time, each turned into a static cell under its own name.
for name, (pcell, parameters) in DEVICES.items():
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"devices: no PCell {pcell} in SG13_dev")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    top.insert(pya.CellInstArray(static.cell_index(), pya.Trans()))
    layout.delete_cell(variant.cell_index())

layout.write(OUTPUT)
print(f"wrote {OUTPUT}")
