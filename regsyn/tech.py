"""SKY130 layers and rules."""

# Grid and units
DBU = 0.001
GRID = 5


def snap(value_um):
    """Return a length in um as an integer count of nm on the 5 nm grid."""
    if value_um != value_um or value_um in (float("inf"), float("-inf")):
        raise ValueError(f"cannot snap {value_um!r} to the grid")
    nm = round(value_um * 1000.0 / GRID) * GRID
    return int(nm)


def snap_down(value_nm):
    """Round a length in nm down to the grid point at or below it."""
    return int(value_nm // GRID) * GRID


def snap_up(value_nm):
    """Round a length in nm up to the next grid point."""
    return -(-int(value_nm) // GRID) * GRID


def on_grid(value_nm):
    return int(value_nm) % GRID == 0


# GDS layers (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "hvi": (75, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
    "boundary": (235, 4),
}

PIN_LAYER = {"li": "li_pin", "met1": "met1_pin", "met2": "met2_pin", "met3": "met3_pin", "met4": "met4_pin"}

# Rule values in nm, each beside its rule name in the kit's KLayout deck or Magic tech file
RULES = {
    # diffusion and tap
    "diff_width_mv": 290,            # diff/tap.14 (Magic): MV diffusion width
    "tap_width": 150,                # difftap.1_c
    "difftap_space": 270,            # difftap.3
    "diff_space_mv": 300,            # diff/tap.15a (Magic): MV diffusion spacing
    "ndiff_ptap_space_mv": 370,      # diff/tap.15b (Magic): MV n-diffusion to MV p-tap
    "nwell_enclose_ntap_mv": 330,    # diff/tap.19 (Magic): n-well overlap of MV n-tap
    "nwell_enclose_pdiff_mv": 330,   # diff/tap.17 (Magic): n-well overlap of MV p-diffusion
    "tap_area": 70110,               # nsd.10b / psd.10b (Magic), in nm2 / 1000
    # poly
    "poly_width": 150,               # poly.1a
    "poly_space": 210,               # poly.2
    "poly_diff_space": 75,           # poly.4
    "diff_extend_gate": 250,         # poly.7
    "poly_extend_gate": 130,         # poly.8
    "gate_length_mv": 500,           # sky130_fd_pr__nfet_g5v0d10v5 model, lmin
    "gate_width_mv": 420,            # sky130_fd_pr__nfet_g5v0d10v5 model, wmin
    # local interconnect contact
    "licon_size": 170,               # licon.1 / licon.3
    "licon_space": 170,              # licon.2
    "licon_diff_enclose": 40,        # licon.5a
    "licon_diff_enclose_end": 60,    # licon.5c, in one direction
    "licon_gate_space": 55,          # licon.11
    "licon_tap_enclose_end": 120,    # licon.7, in one direction
    "licon_poly_enclose": 50,        # licon.8
    "licon_poly_enclose_end": 80,    # licon.8a, in one direction
    "polycon_diff_space": 190,       # licon.14
    "polycon_pdiff_space": 235,      # licon.9 + psdm.5a (Magic)
    "npc_enclose_polycon": 100,      # NPC grown 0.1 um around poly contacts (Magic cifoutput)
    "npc_width": 270,                # npc.1
    "npc_space": 270,                # npc.2
    "npc_diffcon_space": 90,         # licon.4
    # local interconnect
    "li_width": 170,                 # li.1
    "li_space": 170,                 # li.3
    "li_enclose_licon_end": 80,      # li.5, in one direction
    "li_area": 56100,                # li.6, in nm2 / 1000
    # li to met1 contact
    "mcon_size": 170,                # ct.1_a / ct.1_b
    "mcon_space": 190,               # ct.2
    # metal 1
    "met1_width": 140,               # m1.1
    "met1_space": 140,               # m1.2
    "met1_enclose_mcon": 30,         # m1.4
    "met1_enclose_mcon_end": 60,     # m1.5, on two adjacent edges
    "met1_area": 83000,              # m1.6, in nm2 / 1000
    # via 1
    "via_size": 150,                 # via.1a
    "via_space": 170,                # via.2
    "met1_enclose_via": 55,          # via.4a
    "met1_enclose_via_end": 85,      # via.5a, on two adjacent edges
    # metal 2
    "met2_width": 140,               # m2.1
    "met2_space": 140,               # m2.2
    "met2_enclose_via": 55,          # m2.4
    "met2_enclose_via_end": 85,      # m2.5, on two adjacent edges
    "met2_area": 67600,              # m2.6, in nm2 / 1000
    # via 2, metal 3, via 3, metal 4
    "via2_size": 200,                # via2.1a_a
    "via2_space": 200,               # via2.2
    "met2_enclose_via2": 40,         # via2.4
    "met2_enclose_via2_end": 85,     # via2.5, on two adjacent edges
    "met3_enclose_via2": 65,         # m3.4
    "met3_width": 300,               # m3.1
    "met3_space": 300,               # m3.2
    "via3_size": 200,                # via3.1_a
    "via3_space": 200,               # via3.2
    "met3_enclose_via3": 60,         # via3.4
    "met3_enclose_via3_end": 90,     # via3.5, on two adjacent edges
    "met4_width": 300,               # m4.1
    "met4_space": 300,               # m4.2
    "met4_enclose_via3": 65,         # m4.3
    # MIM capacitor
    "capm_width": 1000,              # capm.1
    "capm_space": 840,               # capm.2a
    "met3_enclose_capm": 140,        # capm.3
    "capm_enclose_via3": 140,        # capm.4
    "capm_met3_space": 500,          # capm.11, to met3 not under capm
    "capm_bottom_plate_space": 1200, # capm.2b, between bottom plates
    # implants and markers
    "sdm_enclose_diff": 125,         # nsd/psd.5a (Magic cifoutput grows 0.125 um)
    "sdm_width": 380,                # nsdm.2 / psdm.2
    "sdm_space": 380,                # nsdm.1 / psdm.1
    "hvi_enclose_diff": 185,         # HVI grown 0.185 um around MV diffusion (Magic cifoutput)
    "hvi_width": 600,                # hvi.1
    "hvi_space": 700,                # hvi.2a
    "hvntm_enclose_diff": 185,       # HVNTM grown 0.185 um around MV n-diffusion (Magic cifoutput)
    "hvntm_ptap_space": 185,         # HVNTM and-not MV p-tap grown 0.185 um (Magic cifoutput)
    "hvntm_width": 700,              # hvntm.1
    "hvntm_space": 700,              # hvntm.2
    "nwell_width": 840,              # nwell.1
    "nwell_space": 1270,             # nwell.2a
    # latch-up
    "tap_reach": 15000,              # LU.2 / LU.3 (Magic): diffusion to tap of its well
}

# Pitches derived from the rules
CONTACT_PITCH = RULES["licon_size"] + RULES["licon_space"]
MCON_PITCH = RULES["mcon_size"] + RULES["mcon_space"]
VIA_PITCH = RULES["via_size"] + RULES["via_space"]

# Device models
MODELS = {
    "n": "sky130_fd_pr__nfet_g5v0d10v5",
    "p": "sky130_fd_pr__pfet_g5v0d10v5",
}


def check_rules():
    """Fail when a rule value is off the 5 nm grid."""
    for name, value in RULES.items():
        if name.endswith("_area"):
            continue
        if not on_grid(value):
            raise ValueError(f"rule {name} = {value} nm is off the {GRID} nm grid")


check_rules()
