from keisense.primitives.dense_pairs import cross_quad, dense_abba, dense_cross
from keisense.primitives.dense_row import dense_row
from keisense.primitives.device_row import device_row
from keisense.primitives.matched import abba_pair, cross_pair, ratioed_mirror
from keisense.primitives.mos_across import mos_across
from keisense.primitives.mos_array import mos_array
from keisense.primitives.rings import nwell_ring, ring_clearance, tap_ring
from keisense.primitives.via_stack import via_stack

__all__ = ["abba_pair", "cross_pair", "cross_quad", "dense_abba", "dense_cross", "dense_row", "device_row", "mos_across", "mos_array", "nwell_ring", "ratioed_mirror", "ring_clearance",
           "tap_ring", "via_stack"]
