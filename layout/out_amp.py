import os
import runpy

# the output op-amp has the ROFB op-amp's topology, so rofb_amp.py draws it with these sizes
# (um, keep equal to the cell's schematic: w, l, fingers drawn) under its own cell name
SIZES = {
    "TAIL": (25, 1, 5),
    "PAIR": (32, 1, 2),
    "LOAD": (12, 0.5, 2),
    "SINK": (170, 1, 17),
    "RZ_W": 1,
    "RZ_L": 28,
    "CC_SIDE": 19,
}

here = os.path.dirname(os.path.abspath(__file__))
amp = runpy.run_path(os.path.join(here, "rofb_amp.py"), run_name="out_amp")
amp["draw"].__globals__.update(SIZES)
amp["top"].name = "hyddcc_out_amp"
amp["draw"]()

output = "build/layout/hyddcc_out_amp.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
amp["layout"].write(output)
box = amp["top"].dbbox()
print(f"hyddcc_out_amp: wrote {output}, {box.width():.1f} x {box.height():.1f} um")
