# ============================================================================
# clock.py  divider clock that the divider benches drive
# ============================================================================
"""vbuf's divider clock as the divider benches give it: the design minimum, vbuf's source impedance and the trim."""

# ---- design minimum at the cells ----
# Each side of ck_p and ck_n, peak to peak, at the clock inputs of div23_first and retime. The row
# vbuf_clock_swing holds vbuf to it, and the divider benches drive the cells at it.
DESIGN_MIN_PP = 0.35
TOLERANCE     = 0.05

# ---- vbuf's source impedance ----
# one divider load unit of vbuf, and its wire to the cells
SOURCE_RES    = "w=3.5u l=1.2u"
C_SOURCE      = 25e-15

# The cells' input capacitance takes about 14 % of the swing through the source impedance,
# so the first short run starts above the minimum.
SOURCE_PP     = 0.41


def source_lines(frequency, source_pp, positive, negative):
    """A differential sine at vbuf's CML levels through vbuf's source impedance into the nodes given."""
    half = source_pp / 2
    return [
        f"vcp {positive}_src 0 sin({{vdd-{half:.4f}}} {half:.4f} {frequency:.6e} 0 0 0)",
        f"vcn {negative}_src 0 sin({{vdd-{half:.4f}}} {half:.4f} {frequency:.6e} 0 0 180)",
        f"xrcp {positive}_src {positive} 0 rppd {SOURCE_RES} m=1 b=0",
        f"xrcn {negative}_src {negative} 0 rppd {SOURCE_RES} m=1 b=0",
        f"xccp {positive} 0 cparasitic c={C_SOURCE}",
        f"xccn {negative} 0 cparasitic c={C_SOURCE}",
    ]


def trimmed(source_pp, seen_pp, target=DESIGN_MIN_PP):
    """Source swing that gives the target at the cells, scaled from a short run at source_pp."""
    if not (source_pp > 0 and seen_pp > 0):
        raise ValueError(f"no clock at the cells ({seen_pp} V from a {source_pp} V source)")
    return source_pp * target / seen_pp


def off_target(seen_pp, target=DESIGN_MIN_PP):
    """Whether the swing read at the cells lies outside the tolerance around the target."""
    return abs(seen_pp / target - 1) > TOLERANCE


# ---- wires of the drawn cell 1 to its next blocks ----
# spice/mmd.sp carries the same values (doc/notes/wire_loads.md), and the divider and oscillator benches take them
# from here.
CELL1_OUT_WIRE = 20e-15
CELL1_MOD_WIRE = 15e-15
CELL1_CLK_WIRE = 5.7e-15
