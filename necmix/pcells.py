from necmix.passives import cmim_ff
from necmix.tech import KitError, KIT, tech

LIB_NAME = "SG13_dev"
GRID_NM = 5  # manufacturing grid


class SizeError(ValueError):
    """A size that the kit's PCell would draw broken or refuse."""


def um_str(x_um):
    """0.13 -> '0.13u': the string form the PCells take, free of float noise."""
    nm = round(x_um * 1000)
    if abs(nm - x_um * 1000) > 1e-6:
        raise SizeError(f"{x_um} um is not on the 1 nm grid")
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def _nm(x_um):
    return round(x_um * 1000)


# SIZE CHECKS
# KLayout draws a broken PCell without a word (a finger under 0.3 um off the 10 nm grid gets no
# contacts), so such sizes are refused before drawing.
def check_mos(w_um, l_um, ng, w_min_um=0.15, l_min_um=0.13):
    """Refuse a MOS size that the PCell draws broken; return the finger width in um."""
    if not isinstance(ng, int) or ng < 1:
        raise SizeError(f"ng={ng!r}: the number of gate fingers must be a whole number >= 1")
    w_nm, l_nm = _nm(w_um), _nm(l_um)
    if abs(w_nm - w_um * 1000) > 1e-6 or abs(l_nm - l_um * 1000) > 1e-6:
        raise SizeError(f"w={w_um} um, l={l_um} um: sizes must be on the 1 nm grid")
    if l_nm < _nm(l_min_um):
        raise SizeError(f"l={l_um} um is under the PCell's Lmin of {l_min_um} um")
    if l_nm % GRID_NM:
        raise SizeError(f"l={l_um} um is off the {GRID_NM} nm grid")
    if w_nm % ng:
        raise SizeError(f"w={w_um} um does not split into {ng} equal fingers on the 1 nm grid")
    finger_nm = w_nm // ng
    if finger_nm < _nm(w_min_um):
        raise SizeError(f"finger width {finger_nm / 1000} um (w/ng) is under the PCell's Wmin of {w_min_um} um")
    if finger_nm % GRID_NM:
        raise SizeError(f"finger width {finger_nm / 1000} um (w/ng) is off the {GRID_NM} nm grid")
    if finger_nm < 300 and finger_nm % 10:
        raise SizeError(f"finger width {finger_nm / 1000} um (w/ng) is under 0.3 um and no multiple "
                        "of 10 nm: the SG13_dev PCell draws it without contacts")
    return finger_nm / 1000


def library():
    """The SG13_dev library, loaded by KLayout from KLAYOUT_PATH."""
    import klayout.db as db
    lib = db.Library.library_by_name(LIB_NAME)
    if lib is None:
        raise KitError(f"KLayout has no {LIB_NAME} library: run under klayout -zz with "
                       f"KLAYOUT_PATH=$PDK_ROOT/{KIT}/libs.tech/klayout")
    return lib


def _declared(lib, name, param):
    pid = lib.layout().pcell_id(name)
    for p in lib.layout().pcell_declaration(pid).get_parameters():
        if p.name == param:
            return p.default
    raise KitError(f"PCell {name} has no parameter {param}")


def _um(text):
    """'0.15u' -> 0.15"""
    scale = {"u": 1.0, "n": 1e-3}
    text = str(text).strip()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def variant(layout, name, params):
    """A cell index of the PCell variant; the layout's technology is set to sg13g2."""
    lib = library()
    pid = lib.layout().pcell_id(name)
    if pid is None:
        raise KitError(f"{LIB_NAME} has no PCell {name}")
    layout.technology_name = "sg13g2"
    return layout.add_pcell_variant(lib, pid, params)


def mos(layout, w_um, l_um, ng, model="sg13_lv_nmos"):
    """An nmos or pmos variant of total width w_um in ng fingers; refuses broken sizes."""
    lib = library()
    cell = "nmos" if "nmos" in model else "pmos"
    check_mos(w_um, l_um, ng, _um(_declared(lib, cell, "Wmin")), _um(_declared(lib, cell, "Lmin")))
    return variant(layout, cell, {"model": model, "w": um_str(w_um), "l": um_str(l_um), "ng": str(ng)})


def check_passive(device, w_um, l_um, w_min_um, l_min_um):
    """Refuse a passive body that the PCell cannot draw as asked: off the 5 nm grid or under its minimum."""
    for what, x, low in (("w", w_um, w_min_um), ("l", l_um, l_min_um)):
        if not x > 0 or abs(round(x * 1000) - x * 1000) > 1e-6 or round(x * 1000) % GRID_NM:
            raise SizeError(f"{device} {what}={x} um is off the {GRID_NM} nm grid")
        if x < low - 1e-9:
            raise SizeError(f"{device} {what}={x} um is under the PCell's {what.upper()}min of {low} um")


def rppd(layout, w_um, l_um):
    """A straight rppd (b=0, one segment) of body w_um by l_um."""
    lib = library()
    check_passive("rppd", w_um, l_um, _um(_declared(lib, "rppd", "Wmin")), _um(_declared(lib, "rppd", "Lmin")))
    return variant(layout, "rppd", {"w": um_str(w_um), "l": um_str(l_um), "b": "0"})


def cmim(layout, w_um, l_um):
    """A cap_cmim of MIM w_um by l_um; refused above the kit's largest MIM capacitance."""
    lib = library()
    check_passive("cap_cmim", w_um, l_um, _um(_declared(lib, "cmim", "Wmin")), _um(_declared(lib, "cmim", "Lmin")))
    c_max_ff = tech().param("cmim_maxC") * 1e15
    if cmim_ff(w_um, l_um) > c_max_ff:
        raise SizeError(f"cap_cmim of {w_um} x {l_um} um is {cmim_ff(w_um, l_um):.0f} fF, over the kit's "
                        f"{c_max_ff:.0f} fF")
    return variant(layout, "cmim", {"w": um_str(w_um), "l": um_str(l_um)})
