# Layout check: matched pairs, dummies and tap rings
import sys

TOL_UM = 0.01

USAGE = "usage: check.py LAYOUT.gds MATCHFILE"


class CheckError(Exception):
    pass


def read_match(path):
    """The match file: one `rails VDD VSS` line and `pair NAME pmos|nmos A B` lines."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as e:
        raise CheckError(f"cannot read the match file {path}: {e.strerror}")
    rails = None
    pairs = []
    for n, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "rails" and len(words) == 3 and rails is None:
            rails = {"pmos": words[1], "nmos": words[2]}
        elif (words[0] == "pair" and len(words) == 5
              and words[2] in ("pmos", "nmos") and words[3] != words[4]
              and words[1] not in [p["name"] for p in pairs]):
            pairs.append({"name": words[1], "type": words[2], "nets": (words[3], words[4])})
        else:
            raise CheckError(f"{path} line {n} not understood: {line.strip()}")
    if rails is None:
        raise CheckError(f"{path} has no rails line")
    if not pairs:
        raise CheckError(f"{path} names no pair")
    return rails, pairs


def read_layout(gds):
    """The layout of GDS and its one top cell."""
    try:
        import klayout.db as db
    except ImportError:
        raise CheckError("the klayout Python module is not available")
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:
        raise CheckError(f"cannot read the layout {gds}: {str(e).splitlines()[0]}")
    tops = ly.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds} has {len(tops)} top cells, not one")
    return ly, tops[0]


def extract(gds, ly=None, top=None):
    """Nets of the flattened layout, from sky130 drawing layers and labels
    (GDS read here unless its layout LY and cell TOP are given)."""
    import klayout.db as db
    if ly is None:
        ly, top = read_layout(gds)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def layer(name, ld):
        return l2n.make_layer(ly.layer(*ld), name)

    diff = layer("diff", (65, 20))
    tap = layer("tap", (65, 44))
    poly = layer("poly", (66, 20))
    polyres = layer("polyres", (66, 13))
    nsdm = layer("nsdm", (93, 44))
    psdm = layer("psdm", (94, 20))
    capm = layer("capm", (89, 44))
    via3 = layer("via3", (70, 44))
    conductors = [("licon", (66, 44)), ("li1", (67, 20)), ("mcon", (67, 44)),
                  ("met1", (68, 20)), ("via", (68, 44)), ("met2", (69, 20)),
                  ("via2", (69, 44)), ("met3", (70, 20)), ("met4", (71, 20)),
                  ("via4", (71, 44)), ("met5", (72, 20))]
    lay = {name: layer(name, ld) for name, ld in conductors}

    # the resistor body is not a conductor; the gate splits source from drain
    poly_c = poly - polyres
    gate = poly_c & diff
    sd = diff - poly_c
    ntap = tap & nsdm
    ptap = tap & psdm
    # a via3 on capm reaches the MIM top plate, not the met3 bottom plate
    via3_cap = via3 & capm
    via3_m3 = via3 - capm
    for name, reg in (("poly_c", poly_c), ("sd", sd), ("ntap", ntap), ("ptap", ptap),
                      ("via3_cap", via3_cap), ("via3_m3", via3_m3), ("gate", gate)):
        l2n.register(reg, name)
    for reg in [poly_c, sd, ntap, ptap, capm, via3_cap, via3_m3] + list(lay.values()):
        l2n.connect(reg)
    for a, b in ((poly_c, "licon"), (sd, "licon"), (ntap, "licon"), (ptap, "licon")):
        l2n.connect(a, lay[b])
    chain = ["licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
    for a, b in zip(chain, chain[1:]):
        l2n.connect(lay[a], lay[b])
    l2n.connect(lay["met3"], via3_m3)
    l2n.connect(via3_m3, lay["met4"])
    l2n.connect(capm, via3_cap)
    l2n.connect(via3_cap, lay["met4"])
    l2n.connect(lay["met4"], lay["via4"])
    l2n.connect(lay["via4"], lay["met5"])
    # labels: drawing-label (5) and pin (16) datatypes of each conductor
    for name, reg, ld in (("poly", poly_c, (66, 20)), ("li1", lay["li1"], (67, 20)),
                          ("met1", lay["met1"], (68, 20)), ("met2", lay["met2"], (69, 20)),
                          ("met3", lay["met3"], (70, 20)), ("met4", lay["met4"], (71, 20)),
                          ("met5", lay["met5"], (72, 20))):
        for dt in (5, 16):
            t = l2n.make_text_layer(ly.layer(ld[0], dt), f"{name}_text{dt}")
            l2n.connect(reg, t)
    l2n.extract_netlist()
    return {"db": db, "l2n": l2n, "dbu": ly.dbu, "gate": gate, "poly_c": poly_c,
            "psdm": psdm, "nsdm": nsdm, "ntap": ntap, "ptap": ptap, "diff": diff,
            "capm": capm, **lay}


def net_name(net):
    if net is None:
        return None
    return net.name or net.expanded_name()


def inside_point(db, poly):
    """A point inside polygon POLY (its box centre when inside, else a convex piece's)."""
    c = poly.bbox().center()
    if poly.inside(c):
        return c
    for piece in db.Region(poly).decompose_convex():
        c = piece.bbox().center()
        if poly.inside(c):
            return c
    raise CheckError(f"no inner point found in a polygon at {poly.bbox()}")


def centroid(poly):
    """Area and centroid (dbu) of a polygon without holes (shoelace)."""
    pts = list(poly.each_point_hull())
    a = cx = cy = 0.0
    for (p, q) in zip(pts, pts[1:] + pts[:1]):
        cr = p.x * q.y - q.x * p.y
        a += cr
        cx += (p.x + q.x) * cr
        cy += (p.y + q.y) * cr
    a /= 2.0
    return abs(a), cx / (6.0 * a), cy / (6.0 * a)


def fingers(x):
    """Every gate: type, gate net, area, centroid and y span (um), box (dbu)."""
    db, l2n, dbu = x["db"], x["l2n"], x["dbu"]
    pgate = x["gate"].interacting(x["psdm"])
    ngate = x["gate"].interacting(x["nsdm"])
    out = []
    for kind, reg in (("pmos", pgate), ("nmos", ngate)):
        for p in reg.each_merged():
            net = l2n.probe_net(x["poly_c"], inside_point(db, p))
            a, cx, cy = centroid(p)
            b = p.bbox()
            out.append({"type": kind, "net": net_name(net), "area": a * dbu * dbu,
                        "x": cx * dbu, "y": cy * dbu, "box": b,
                        "y0": b.bottom * dbu, "y1": b.top * dbu})
    return out


def rings(x):
    """Closed tap rings: kind, net, the hole's polygon (dbu), and open tap shapes."""
    db, l2n = x["db"], x["l2n"]
    closed = []
    opened = []
    for kind, reg in (("n-tap", x["ntap"]), ("p-tap", x["ptap"])):
        for p in reg.each_merged():
            net = net_name(l2n.probe_net(reg, inside_point(db, p)))
            if p.holes() == 0:
                opened.append({"kind": kind, "net": net, "box": p.bbox()})
            for h in range(p.holes()):
                hole = db.Polygon(list(p.each_point_hole(h)))
                closed.append({"kind": kind, "net": net, "hole": hole,
                               "area": hole.area(), "outer": p.bbox()})
    return closed, opened


def um(v):
    return f"{round(v, 3) + 0.0:.3f}"


def box_um(b, dbu):
    return f"({um(b.left * dbu)}, {um(b.bottom * dbu)}; {um(b.right * dbu)}, {um(b.top * dbu)}) um"


def check_pair(pair, rails, allf, closed, opened, x):
    db, dbu = x["db"], x["dbu"]
    name, kind = pair["name"], pair["type"]
    findings = []
    mine = {}
    for net in pair["nets"]:
        fs = [f for f in allf if f["net"] == net and f["type"] == kind]
        if not fs:
            named = [f for f in allf if f["net"] == net]
            if named:
                raise CheckError(f"pair {name}: net {net} gates only "
                                 f"{named[0]['type']} fingers, no {kind}")
            raise CheckError(f"pair {name}: no {kind} finger has its gate on a net labelled {net}")
        mine[net] = fs
    cen = {}
    for net, fs in mine.items():
        a = sum(f["area"] for f in fs)
        cen[net] = (sum(f["area"] * f["x"] for f in fs) / a,
                    sum(f["area"] * f["y"] for f in fs) / a)
    na, nb = pair["nets"]
    # + 0.0 turns a negative zero into zero for printing
    dx = round(cen[na][0] - cen[nb][0], 6) + 0.0
    dy = round(cen[na][1] - cen[nb][1], 6) + 0.0
    worst = max(abs(dx), abs(dy))
    print(f"pair {name} ({kind} {na}/{nb}): {len(mine[na])} + {len(mine[nb])} fingers, "
          f"centroids ({um(cen[na][0])}, {um(cen[na][1])}) and "
          f"({um(cen[nb][0])}, {um(cen[nb][1])}) um, centroid difference "
          f"dx={dx:.4f} dy={dy:.4f} um")
    if worst > TOL_UM + 1e-9:
        findings.append(f"pair {name}: centroids of {na} and {nb} differ by dx={dx:.4f} "
                        f"dy={dy:.4f} um (limit {TOL_UM} um), at ({um(cen[na][0])}, "
                        f"{um(cen[na][1])}) and ({um(cen[nb][0])}, {um(cen[nb][1])}) um")

    # the ring: the smallest closed tap ring whose hole holds every finger
    pf = mine[na] + mine[nb]
    fbox = db.Box()
    for f in pf:
        fbox += f["box"]
    around = [r for r in closed if (db.Region(fbox) - db.Region(r["hole"])).is_empty()]
    around.sort(key=lambda r: r["area"])
    want_kind = "n-tap" if kind == "pmos" else "p-tap"
    want_net = rails[kind]
    ring = around[0] if around else None
    if ring is None:
        near = [o for o in opened if o["box"].contains(fbox.center())]
        where = (f"; the {near[0]['kind']} shape around it, {box_um(near[0]['box'], dbu)}, "
                 f"is not closed") if near else ""
        findings.append(f"pair {name}: no closed tap ring around its fingers "
                        f"{box_um(fbox, dbu)}{where}")
    elif ring["kind"] != want_kind or ring["net"] != want_net:
        findings.append(f"pair {name}: the ring around it, {box_um(ring['outer'], dbu)}, is "
                        f"{ring['kind']} on {ring['net']}; a {kind} pair needs {want_kind} "
                        f"on {want_net}")

    # matched rows: gates of the type whose y span meets a pair finger's,
    # inside the same ring hole
    inring = allf
    if ring is not None:
        hole = db.Region(ring["hole"])
        inring = [f for f in allf if (db.Region(f["box"]) - hole).is_empty()]
    rows = {}
    for p in pf:
        row = [f for f in inring if f["type"] == kind and f["y0"] < p["y1"] and f["y1"] > p["y0"]]
        key = tuple(sorted((round(f["x"], 4), round(f["y"], 4)) for f in row))
        rows[key] = row
    for key in sorted(rows):
        row = rows[key]
        ymid = sum(f["y"] for f in row) / len(row)
        for side, f in (("left", min(row, key=lambda f: f["x"])),
                        ("right", max(row, key=lambda f: f["x"]))):
            if f["net"] != rails[kind]:
                findings.append(f"pair {name}: the row at y={um(ymid)} um ends on the {side} in "
                                f"a finger at ({um(f['x'])}, {um(f['y'])}) um whose gate is on "
                                f"{f['net']}, not a dummy on the off rail {rails[kind]}")
    return findings, worst


def main(argv):
    if len(argv) != 3:
        raise CheckError(USAGE)
    gds, match = argv[1], argv[2]
    rails, pairs = read_match(match)
    x = extract(gds)
    allf = fingers(x)
    closed, opened = rings(x)
    findings = []
    worst = []
    for pair in pairs:
        f, w = check_pair(pair, rails, allf, closed, opened, x)
        findings += f
        worst.append((w, pair["name"]))
    for f in findings:
        print(f"finding: {f}")
    w, wname = max(worst)
    if findings:
        print(f"layout check: FAIL ({len(findings)} finding{'' if len(findings) == 1 else 's'}; worst centroid difference "
              f"{w:.4f} um, pair {wname})")
        return 1
    print(f"layout check: PASS ({len(pairs)} pair{'' if len(pairs) == 1 else 's'}; worst centroid difference {w:.4f} um, "
          f"pair {wname})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except CheckError as e:
        print(f"layout check: ERROR: {e}")
        sys.exit(2)
    except Exception as e:
        print(f"layout check: ERROR: {type(e).__name__}: {e}")
        sys.exit(2)
