"""The process corners we characterize, and where their models live."""
import os

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
SPINIT = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "spinit")

CORNERS = {
    "tt": dict(model="tt", temp=25.0, vdd=1.80, lib="zaffre_rail__tt_025C_1v80"),
    "ss": dict(model="ss", temp=100.0, vdd=1.60, lib="zaffre_rail__ss_100C_1v60"),
}
