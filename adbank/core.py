"""Core-side logic of the driver cells"""

from dataclasses import dataclass, field

from .placement import lv


@dataclass
class Core:
    """lv devices of the core side and the nets that they hand to the level shifters

    nets are the tracks of the channel in the isolated region, from the bottom, with the shifter nets of a
    driver among them. up and down name the gates of each shifter's two pull-downs, (us1n, us2n) and (ds1n, ds2n).
    With start None the first NMOS takes A under its pin and the PMOS sit above the NMOS.
    """
    nmos: list
    pmos: list
    nets: list
    pins: tuple
    up: tuple
    down: tuple
    start: int = None
    under_pins: dict = field(default_factory=dict)


def buffer():
    """A inverted and buffered, both paths on the same pair"""
    return Core(
        nmos=[lv("ain_n", "n", 1, 0.13, "A", "an"), lv("abuf_n", "n", 2, 0.13, "an", "ab")],
        pmos=[lv("ain_p", "p", 2, 0.13, "A", "an"), lv("abuf_p", "p", 4, 0.13, "an", "ab")],
        # uh and ul more than 3 um apart, each beside a net of its own sense
        nets=["dh", "uh", "ab", "A", None, None, "an", "ul", "dl"],
        pins=("A",),
        up=("ab", "an"),
        down=("ab", "an"),
    )


def enable():
    """NAND(A, EN) for the pull-up path and NOR(A, EN inverted) for the pull-down path"""
    return Core(
        nmos=[
            lv("enb_n", "n", 1, 0.13, "EN", "enb"),
            lv("nand_a_n", "n", 2, 0.13, "A", "un", source="nand_mid"),
            lv("nand_en_n", "n", 2, 0.13, "EN", "nand_mid"),
            lv("ub_n", "n", 2, 0.13, "un", "ub"),
            lv("nor_a_n", "n", 1, 0.13, "A", "dn"),
            lv("nor_en_n", "n", 1, 0.13, "enb", "dn"),
            lv("db_n", "n", 2, 0.13, "dn", "db"),
        ],
        pmos=[
            lv("nand_a_p", "p", 2, 0.13, "A", "un"),
            lv("nor_a_p", "p", 4, 0.13, "A", "dn", source="nor_mid"),
            lv("nor_en_p", "p", 4, 0.13, "enb", "nor_mid"),
            lv("enb_p", "p", 2, 0.13, "EN", "enb"),
            lv("nand_en_p", "p", 2, 0.13, "EN", "un"),
            lv("ub_p", "p", 4, 0.13, "un", "ub"),
            lv("db_p", "p", 4, 0.13, "dn", "db"),
        ],
        # the rising group below the nets that EN holds still, the falling group above
        nets=["dh", "uh", "ub", "db", "A", "nand_mid", "nor_mid", "enb", "EN", "un", "dn", "ul", "dl"],
        pins=("A", "EN"),
        up=("ub", "un"),
        down=("db", "dn"),
        start=7000,
        under_pins={"nand_a_p": "A", "enb_p": "EN"},
    )
