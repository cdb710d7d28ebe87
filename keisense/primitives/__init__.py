from keisense.primitives.mos_array import mos_array
from keisense.primitives.rings import nwell_ring, ring_clearance, tap_ring
from keisense.primitives.via_stack import via_stack

__all__ = ["mos_array", "nwell_ring", "ring_clearance", "tap_ring", "via_stack"]
