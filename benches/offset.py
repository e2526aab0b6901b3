"""The loop's settled offset: the one definition that the pump, lock and loop benches print.

The offset of a reference edge is t_fb - t_ref, both rising crossings of vdd/2 at the PFD's pins, against the fb
edge nearest to it (+ = fb late, ref leading). The settled offset is the signed mean over the last LAST reference
edges. A reference edge with no fb edge within half a period has no offset: the loop did not lock, and the caller
says so (a failed run, never a zero).
"""


class NoLock(Exception):
    pass


def offsets(ref_edges, fb_edges, period):
    """[t_fb - t_ref or None] for every reference edge, against the nearest fb edge (None: none within period / 2)."""
    fb_edges = list(fb_edges)
    out = []
    for t_ref in ref_edges:
        if not fb_edges:
            out.append(None)
            continue
        near = min(fb_edges, key=lambda t: abs(t - t_ref))
        out.append(near - t_ref if abs(near - t_ref) <= period / 2 else None)
    return out


def settled_offset(ref_edges, fb_edges, period, last):
    """Signed mean of t_fb - t_ref over the last LAST reference edges (+ = fb late). Raises NoLock when there are
    fewer than LAST reference edges or one of the last LAST has no fb edge within half a period."""
    ref_edges = list(ref_edges)
    if last < 1 or len(ref_edges) < last:
        raise NoLock(f"{len(ref_edges)} reference edges, {last} needed")
    found = offsets(ref_edges[-last:], fb_edges, period)
    if any(x is None for x in found):
        missing = [f"{t * 1e9:.3f} ns" for t, x in zip(ref_edges[-last:], found) if x is None]
        raise NoLock(f"no fb edge within half a period of the reference edge(s) at {', '.join(missing)}")
    return sum(found) / last
