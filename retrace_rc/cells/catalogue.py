from dataclasses import dataclass, field


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str                                   # combinational, three_state, flip_flop
    functions: dict                             # output pin to Liberty function
    three_state: dict = field(default_factory=dict)
    ff: dict = field(default_factory=dict)


# CELL TABLE
CATALOGUE = {
    spec.name: spec
    for spec in (
        CellSpec("inv_1", "combinational", {"Y": "!A"}),
        CellSpec("nand2_1", "combinational", {"Y": "!(A&B)"}),
        CellSpec("clkbuf_8", "combinational", {"X": "A"}),
        CellSpec("mux2i_2", "combinational", {"Y": "!((A0&!S)|(A1&S))"}),
        CellSpec("a222oi_1", "combinational", {"Y": "!((A1&A2)|(B1&B2)|(C1&C2))"}),
        CellSpec("fa_1", "combinational", {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}),
        CellSpec("ebufn_4", "three_state", {"Z": "A"}, three_state={"Z": "TE_B"}),
        CellSpec("dfxtp_1", "flip_flop", {"Q": "IQ"},
                 ff={"state": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "D"}),
        CellSpec("sdfxtp_1", "flip_flop", {"Q": "IQ"},
                 ff={"state": ("IQ", "IQ_N"), "clocked_on": "CLK", "next_state": "(D&!SCE)|(SCD&SCE)"}),
    )
}

# cells whose characterisation is built; the rest stand on the pending list
CHARACTERISED = ("inv_1", "nand2_1", "clkbuf_8", "mux2i_2", "a222oi_1", "fa_1", "ebufn_4", "dfxtp_1", "sdfxtp_1")


class CatalogueError(Exception):
    pass


def spec(cell: str) -> CellSpec:
    if cell not in CATALOGUE:
        raise CatalogueError(f"{cell} is not in the cell catalogue")
    return CATALOGUE[cell]
