"""Run-time numbers of the demo flow, printed as Tcl `set` commands (sourced by flow.tcl).

Nothing here is typed: routing pitches come from the kit's tech LEF, the site and row from
our template (shtick.tech.frame), the tap distance from the kit's latch-up rules through the
tap policy (shtick.build.tap_pitch).

Track offsets are our choice of origin, relative to a die whose lower-left corner is a whole
number of sites and rows away from the core: horizontal layers start on the row edge (the
rails sit on Metal1 track 0 of a row that is a whole number of Metal1 pitches high),
vertical layers run through site centres (half a site from the row start), where the cells'
pins offer their Metal2 access points.
"""
import sys

from shtick.build import tap_pitch
from shtick.tech.frame import load_frame
from shtick.tech.rules import load_tech_lef

ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def nm(um):
    return int(round(um * 1000))


def tracks(lef, frame):
    layers = lef["layers"]
    h = {n: nm(layers[n]["pitch"]) for n in ROUTING if layers[n]["direction"] == "HORIZONTAL"}
    v = {n: nm(layers[n]["pitch"]) for n in ROUTING if layers[n]["direction"] == "VERTICAL"}
    out = []
    for i, name in enumerate(ROUTING):
        # the cross direction takes the pitch of the nearest layer routed that way
        near = lambda d: d[min(d, key=lambda n: abs(ROUTING.index(n) - i))]
        yp = h.get(name) or near(h)
        xp = v.get(name) or near(v)
        if frame.height % yp:
            sys.exit(f"params: row height {frame.height} nm is not a multiple of the {name} "
                     f"pitch {yp} nm")
        xo = (frame.site // 2) % xp
        if frame.site % xp:
            sys.exit(f"params: site {frame.site} nm does not fit the {name} pitch {xp} nm")
        yo = nm(layers[name]["offset"]) % yp if name in h else 0
        out.append((name, xo, xp, yo, yp))
    return out


def main():
    frame = load_frame()
    lef = load_tech_lef()
    tp = tap_pitch(frame)
    lines = [f"set site_w {frame.site / 1000:.3f}", f"set row_h {frame.height / 1000:.3f}",
             f"set rail_w {2 * frame.rail_half / 1000:.3f}",
             f"set tap_pitch {tp / 1000:.3f}",
             "set tracks {"]
    for name, xo, xp, yo, yp in tracks(lef, frame):
        lines.append(f"  {{{name} {xo / 1000:.3f} {xp / 1000:.3f} {yo / 1000:.3f} {yp / 1000:.3f}}}")
    lines.append("}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
