# Path deck cases

The netlists in `extracted/` are C extractions written by `retrace-rc extract` at commit d5eca04, byte for byte
the ones it writes there; the sdfxtp_1 netlist is the flip-flop cases' own. The path decks of the tests are built
from them, from the SPEF and OpenSTA log of `tests/cases/sta/` and from the working library merged from `lib/tt/`.
