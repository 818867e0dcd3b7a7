"""Device groups that several cells share: the SABL sense amplifier and the SPGAL data-hold pair."""

from .channel import Transistor


def sabl_sense(nmos, pmos):
    """Sense amplifier with precharge and output inverters: x and x_n, Y = not x_n, Y_N = not x.
    Each NMOS chain stands below the PMOS of its net, so one riser joins them."""
    sense = [
        [Transistor("M14", nmos, "Y", "x_n", "VSS")],
        [Transistor("M5", nmos, "x", "x_n", "nf")],
        [Transistor("M6", nmos, "x_n", "x", "nt")],
        [Transistor("M16", nmos, "Y_N", "x", "VSS")],
    ]
    pull_up = [[
        Transistor("M13", pmos, "Y", "x_n", "VDD"),
        Transistor("M1", pmos, "VDD", "CLK", "x"),
        Transistor("M3", pmos, "x", "x_n", "VDD"),
        Transistor("M2", pmos, "VDD", "CLK", "x_n"),
        Transistor("M4", pmos, "x_n", "x", "VDD"),
        Transistor("M15", pmos, "VDD", "x", "Y_N"),
    ]]
    return sense, pull_up


def spgal_hold(pmos):
    """Cross-coupled data-hold pair on the power clock, sharing its PC column."""
    return [[
        Transistor("M1", pmos, "Y", "Y_N", "PC"),
        Transistor("M2", pmos, "PC", "Y", "Y_N"),
    ]]
