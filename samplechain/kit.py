KIT = "sky130"
PDK_PATH = "/opt/pdk/sky130A"
GRID = 0.005

DEVICES = (
    "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5",
    "sky130_fd_pr__res_high_po",
    "sky130_fd_pr__cap_mim_m3_1",
)


class KitError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported, only {KIT!r}")
    return name


def check_device(model):
    if model not in DEVICES:
        raise KitError(f"device {model!r} is not allowed in kit {KIT!r}")
    return model


LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "poly.res": (66, 13),
    "poly.label": (66, 5),
    "li1.label": (67, 5),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
    "met3.label": (70, 5),
    "met4.label": (71, 5),
    "met5.label": (72, 5),
    "li1.pin": (67, 16),
    "met1.pin": (68, 16),
    "met2.pin": (69, 16),
    "met3.pin": (70, 16),
    "met4.pin": (71, 16),
    "met5.pin": (72, 16),
}

# values from the kit's KLayout deck and Magic tech file, thick-oxide
# variants where they differ
RULES = {
    # nwell
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "nwell.8": 2.0,
    # diffusion and tap
    "difftap.1": 0.15,
    "difftap.2": 0.42,
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "difftap.9": 0.34,
    "difftap.10": 0.18,
    "difftap.11": 0.13,
    "difftap.14": 0.29,
    "difftap.15a": 0.30,
    "difftap.15b": 0.37,
    "difftap.17": 0.33,
    "difftap.19": 0.33,
    "difftap.20": 0.43,
    "difftap.22": 0.18,
    # thick oxide
    "hvi.1": 0.60,
    "hvi.2": 0.70,
    "hvi.5": 0.70,
    "hvntm.1": 0.70,
    "hvntm.2": 0.70,
    "hvntm.3": 0.185,
    "hvntm.6a": 0.185,
    # poly
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.5": 0.055,
    "poly.6": 0.30,
    "poly.7": 0.25,
    "poly.8": 0.13,
    "poly.13": 0.50,
    # implants
    "nsdm.1": 0.38,
    "nsdm.2": 0.38,
    "psdm.1": 0.38,
    "psdm.2": 0.38,
    "nsd.5a": 0.125,
    "psd.5a": 0.125,
    "npc.1": 0.27,
    "npc.2": 0.27,
    "npc.4": 0.09,
    # local interconnect contact
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.13": 0.09,
    "licon.14": 0.19,
    "licon.15": 0.10,
    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    # mcon
    "ct.1": 0.17,
    "ct.2": 0.19,
    # metal 1 and via
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.3ab": 0.28,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    # metal 2 and via2
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.3ab": 0.28,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    "via2.1a": 0.20,
    "via2.2": 0.20,
    "via2.4": 0.04,
    "via2.5": 0.085,
    # metal 3 and via3
    "m3.1": 0.30,
    "m3.2": 0.30,
    "m3.3cd": 0.40,
    "m3.4": 0.065,
    "m3.5": 0.085,
    "m3.6": 0.24,
    "via3.1": 0.20,
    "via3.2": 0.20,
    "via3.4": 0.06,
    "via3.5": 0.09,
    # metal 4
    "m4.1": 0.30,
    "m4.2": 0.30,
    "m4.3": 0.065,
    "m4.4a": 0.24,
    "m4.5": 0.085,
    "m4.5ab": 0.40,
    # mim capacitor
    "capm.1": 1.0,
    "capm.2a": 0.84,
    "capm.2b": 1.2,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.5": 0.14,
    "capm.6": 20.0,
    "capm.8": 0.10,
    "capm.11": 0.5,
    # latch-up: diffusion within this distance of a tap of the other type
    "lu.2": 15.0,
    "lu.3": 15.0,
}


# gm/id tables
TRANSISTORS = DEVICES[:2]
TABLE_LENGTHS = (1.0, 2.0, 3.0, 6.0, 8.0, 16.0)
TABLE_COLUMNS = ("device", "corner", "length_um", "density_a_per_um", "vgs_v", "gm_id_per_v", "vdsat_v",
                 "gds_id_per_v", "sid_1khz_a2_per_hz_um", "sid_1mhz_a2_per_hz_um")
