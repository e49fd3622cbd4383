# Layout primitives

from lizard.prims.base import PrimError, write_cell
from lizard.prims.cmim import cmim_array
from lizard.prims.guard_ring import guard_ring
from lizard.prims.mirror import mirror
from lizard.prims.pair import pair
from lizard.prims.quad import switch_quad
from lizard.prims.route import diff_route
from lizard.prims.rppd import rppd_array

__all__ = ["PrimError", "cmim_array", "diff_route", "guard_ring", "mirror", "pair", "rppd_array", "switch_quad", "write_cell"]
