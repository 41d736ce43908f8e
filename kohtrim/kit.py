import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(LookupError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    models: str
    mos_library: str
    res_library: str
    cap_library: str
    mismatch_library: str
    nmos: str
    pmos: str
    resistor: str
    capacitor: str
    least_length_um: dict
    sheet_resistance_ohm: float

    def model_folder(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        folder = Path(root) / self.models
        for library in (self.mos_library, self.res_library, self.cap_library, self.mismatch_library):
            if not (folder / library).is_file():
                raise KitError(f"the kit's model file {folder / library} is missing")
        return folder

    def corner_lines(self, corner, folder=None):
        """The .lib and .temp lines of one corner, with the models taken from the kit in place."""
        folder = folder or self.model_folder()
        return [
            f".lib {folder / self.mos_library} mos_{corner.process}",
            f".lib {folder / self.res_library} res_{corner.res}",
            f".lib {folder / self.cap_library} cap_{corner.cap}",
            f".temp {corner.temp:g}",
        ]

    def mismatch(self, folder=None):
        """Mismatch coefficients of each MOS type from the kit's mismatch library."""
        path = (folder or self.model_folder()) / self.mismatch_library
        text = path.read_text()
        coefficients = {}
        for model, prefix in ((self.nmos, "sg13g2_hv_nmos"), (self.pmos, "sg13g2_hv_pmos")):
            values = {}
            for name in ("delvto", "factuo", "dw", "dl"):
                match = re.search(rf"^\s*\.param\s+{prefix}_{name}_mm\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
                if not match:
                    raise KitError(f"{path} gives no {prefix}_{name}_mm")
                values[name] = float(match.group(1))
            # Threshold in mV um and current factor in % um against the gate area; width and length
            # spread of each device in um, not scaled by its size.
            coefficients[model] = {"avt_mv_um": values["delvto"] * 1e3, "abeta_pct_um": values["factuo"] * 100,
                                   "dw_um": values["dw"] * 1e6, "dl_um": values["dl"] * 1e6}
        return coefficients


KITS = {
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        models="ihp-sg13g2/libs.tech/ngspice/models",
        mos_library="cornerMOShv.lib",
        res_library="cornerRES.lib",
        cap_library="cornerCAP.lib",
        mismatch_library="sg13g2_moshv_mismatch.lib",
        nmos="sg13_hv_nmos",
        pmos="sg13_hv_pmos",
        resistor="rppd",
        capacitor="cap_cmim",
        least_length_um={"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4},
        sheet_resistance_ohm=260.0,
    ),
}


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; kohtrim knows {', '.join(sorted(KITS))}")
    return KITS[name]
