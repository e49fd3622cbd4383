# Layout primitives

from lizard.prims.base import PrimError, write_cell
from lizard.prims.guard_ring import guard_ring
from lizard.prims.pair import pair

__all__ = ["PrimError", "guard_ring", "pair", "write_cell"]
