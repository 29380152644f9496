import math

from .description import Corner, KitError

NETLIST = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"
OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"


def _corner(name, process, vdd, temp, characterised):
    return Corner(
        name=name,
        process=process,
        vdd=vdd,
        temp=temp,
        models=f"$PDK_ROOT/asap7/models/ngspice/7nm_{name}.pm",
        liberty=("$FLOW_HOME/platforms/asap7/lib/NLDM/"
                 f"asap7sc7p5t_SEQ_RVT_{name}_nldm_220123.lib"),
        characterised=characterised,
    )


CORNERS: dict[str, Corner] = {
    "TT": _corner("TT", "tt", 0.7, 25.0, True),
    "SS": _corner("SS", "ss", 0.63, 100.0, False),
    "FF": _corner("FF", "ff", 0.77, 0.0, False),
}


def corner(name):
    try:
        return CORNERS[name.upper()]
    except KeyError:
        raise KitError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})") from None


def check_operating_conditions(corner, library):
    conditions = library.operating_conditions
    for quantity, ours, key in (("vdd", corner.vdd, "voltage"), ("temp", corner.temp, "temperature")):
        theirs = conditions.get(key)
        if theirs is None:
            raise KitError(f"{library.path}: operating_conditions ({library.operating_conditions_name}) gives no {key}")
        if not math.isclose(ours, theirs, rel_tol=1e-9, abs_tol=1e-9):
            raise KitError(
                f"{library.path}: corner {corner.name} has {quantity} {ours:.12g} but "
                f"operating_conditions ({library.operating_conditions_name}) has {key} {theirs:.12g}")
