#!/usr/bin/env python3
"""Two-dimensional field solver of a metal cross-section (gravik).

Finite differences on a graded rectilinear grid: node potentials, a
permittivity per grid cell, the five-point finite-volume stencil (the flux
between two neighbouring nodes through the half cells on either side of
their link). Conductors are sets of nodes held at a fixed potential; the
grid's outer edges carry no flux (Neumann) except a ground plane, where the
stack file names one. For each conductor in turn at 1 V and every other
at 0 V, the charge on conductor j is the net flux out of its nodes
(discrete Gauss law), which gives the Maxwell capacitance matrix per unit
length.

Usage: field2d.py STACK GEOMETRY --h H --grade G --refine R
  STACK     the dielectric and metal stack (gravik/coupling.tcl writes it)
  GEOMETRY  the conductors of the cross-section
  --h       grid spacing near the conductors, um
  --grade   growth of the spacing per um of distance from the conductors
  --refine  the spacing falls to H / R at each conductor edge
(gravik/coupling.tcl passes the specification's field.h_um, field.grade
and field.refine.)

Output, one line each (aF/um, i.e. pF/m):
  grid NX NZ
  coupling A B C    coupling capacitance between conductors A and B
  ground A C        capacitance of A to the ground plane and far boundary
  total A C         the diagonal term of the Maxwell matrix
Any line of either input that cannot be read, a dielectric without a
permittivity, a metal that the stack does not list, a conductor off the
domain or a region of the domain no dielectric covers is an error: the
solver writes it to stderr and exits 2. It never prints a partial result.

Stack file lines (# starts a comment; um; k relative permittivity):
  domain XMIN XMAX ZMIN ZMAX
  ground Z                       a grounded plane (the substrate)
  planar NAME K Z1 Z2            a dielectric filling Z1 <= z < Z2
  metal NAME Z THICKNESS         a metal level
  conformal NAME K REF OVER SIDE NOMETAL
                                 a film around each shape of metal REF (or
                                 around the film REF): OVER on its top,
                                 SIDE on its sides, NOMETAL on the plane
                                 the metal stands on, away from it
Geometry file lines:
  wire NET METAL X1 X2           a shape of a stack metal
  rect NET X1 Z1 X2 Z2           any rectangle (Z1 = Z2: a zero-thickness strip)
  disk NET CX CZ R               the nodes within R of (CX, CZ)
  outside NET CX CZ R            the nodes at R or more from (CX, CZ)
"""
import sys
import math

EPS0 = 8.8541878128  # vacuum permittivity in aF/um


class InputError(Exception):
    pass


def num(word, what, lineno, path):
    try:
        v = float(word)
    except ValueError:
        raise InputError(f"{path}:{lineno}: {what} '{word}' is not a number")
    if math.isnan(v):
        raise InputError(f"{path}:{lineno}: {what} is not a number")
    return v


def read_lines(path):
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as e:
        raise InputError(f"cannot read {path}: {e.strerror}")
    out = []
    for i, raw in enumerate(text.split("\n"), 1):
        line = raw.split("#", 1)[0].strip()
        if line:
            out.append((i, line.split()))
    if not out:
        raise InputError(f"{path} holds no line")
    return out


def read_stack(path):
    st = {"domain": None, "ground": None, "planar": [], "metal": {}, "conformal": {}}
    shapes = {"domain": 5, "ground": 2, "planar": 5, "metal": 4, "conformal": 7}
    for n, w in read_lines(path):
        kw = w[0]
        if kw not in shapes:
            raise InputError(f"{path}:{n}: unknown line '{' '.join(w)}'")
        if len(w) != shapes[kw]:
            raise InputError(f"{path}:{n}: '{kw}' needs {shapes[kw] - 1} fields, has {len(w) - 1}"
                             + (" (a missing permittivity?)" if kw in ("planar", "conformal") else ""))
        if kw == "domain":
            if st["domain"] is not None:
                raise InputError(f"{path}:{n}: a second domain line")
            d = [num(x, "domain bound", n, path) for x in w[1:]]
            if not (d[0] < d[1] and d[2] < d[3]):
                raise InputError(f"{path}:{n}: empty domain")
            st["domain"] = d
        elif kw == "ground":
            if st["ground"] is not None:
                raise InputError(f"{path}:{n}: a second ground line")
            st["ground"] = num(w[1], "ground z", n, path)
        elif kw == "planar":
            k = num(w[2], f"permittivity of {w[1]}", n, path)
            z1 = num(w[3], "z1", n, path)
            z2 = num(w[4], "z2", n, path)
            if k < 1.0:
                raise InputError(f"{path}:{n}: permittivity {k} of {w[1]} below 1")
            if not z1 < z2:
                raise InputError(f"{path}:{n}: dielectric {w[1]} is empty ({z1} to {z2})")
            st["planar"].append((w[1], k, z1, z2))
        elif kw == "metal":
            if w[1] in st["metal"]:
                raise InputError(f"{path}:{n}: metal {w[1]} twice")
            z = num(w[2], "metal z", n, path)
            t = num(w[3], "metal thickness", n, path)
            if t <= 0:
                raise InputError(f"{path}:{n}: metal {w[1]} has thickness {t}")
            st["metal"][w[1]] = (z, t)
        elif kw == "conformal":
            k = num(w[2], f"permittivity of {w[1]}", n, path)
            if k < 1.0:
                raise InputError(f"{path}:{n}: permittivity {k} of {w[1]} below 1")
            over, side, nometal = (num(x, "film thickness", n, path) for x in w[4:7])
            if min(over, side, nometal) < 0:
                raise InputError(f"{path}:{n}: negative film thickness")
            if w[1] in st["conformal"]:
                raise InputError(f"{path}:{n}: film {w[1]} twice")
            st["conformal"][w[1]] = (k, w[3], over, side, nometal)
    if st["domain"] is None:
        raise InputError(f"{path}: no domain line")
    if not st["planar"]:
        raise InputError(f"{path}: no planar dielectric")
    layers = sorted(st["planar"], key=lambda t: t[2])
    for a, b in zip(layers[:-1], layers[1:]):
        if b[2] < a[3] - 1e-12:
            raise InputError(f"{path}: dielectrics {a[0]} and {b[0]} overlap")
    # a film's reference is a metal or another film, ending at a metal
    for name in st["conformal"]:
        seen = [name]
        ref = st["conformal"][name][1]
        while ref in st["conformal"]:
            if ref in seen:
                raise InputError(f"{path}: films refer to each other in a loop ({' '.join(seen)})")
            seen.append(ref)
            ref = st["conformal"][ref][1]
        if ref not in st["metal"]:
            raise InputError(f"{path}: film {name} stands on '{ref}', which is neither a metal nor a film")
    return st


def read_geometry(path, st):
    shapes = {"wire": 5, "rect": 6, "disk": 5, "outside": 5}
    conds = {}
    for n, w in read_lines(path):
        kw = w[0]
        if kw not in shapes:
            raise InputError(f"{path}:{n}: unknown line '{' '.join(w)}'")
        if len(w) != shapes[kw]:
            raise InputError(f"{path}:{n}: '{kw}' needs {shapes[kw] - 1} fields, has {len(w) - 1}")
        net = w[1]
        if kw == "wire":
            if w[2] not in st["metal"]:
                raise InputError(f"{path}:{n}: metal {w[2]} is not in the stack")
            x1, x2 = num(w[3], "x1", n, path), num(w[4], "x2", n, path)
            if not x1 < x2:
                raise InputError(f"{path}:{n}: empty wire")
            z, t = st["metal"][w[2]]
            shape = ("rect", x1, z, x2, z + t, w[2])
        elif kw == "rect":
            x1, z1, x2, z2 = (num(x, "coordinate", n, path) for x in w[2:6])
            if not (x1 < x2 and z1 <= z2):
                raise InputError(f"{path}:{n}: empty rectangle")
            shape = ("rect", x1, z1, x2, z2, None)
        else:
            cx, cz, r = (num(x, "circle", n, path) for x in w[2:5])
            if r <= 0:
                raise InputError(f"{path}:{n}: radius {r}")
            shape = (kw, cx, cz, r)
        conds.setdefault(net, []).append(shape)
    x0, x1, z0, z1 = st["domain"]
    for net, shapes_ in conds.items():
        for s in shapes_:
            if s[0] == "rect" and not (x0 <= s[1] and s[3] <= x1 and z0 <= s[2] and s[4] <= z1):
                raise InputError(f"{path}: a shape of {net} lies off the domain")
    if st["ground"] is None and len(conds) < 2:
        raise InputError(f"{path}: without a ground plane the solver needs two conductors")
    return conds


def axis(breaks, lo, hi, fine_lo, fine_hi, h, grade, edges=(), hedge=None, egrade=0.3):
    """Grid lines from lo to hi through every break point: spacing h inside
    [fine_lo, fine_hi], growing by `grade` per um of distance outside it;
    near each conductor edge in `edges` the spacing falls to hedge,
    growing by egrade per um from the edge (the field is singular at a
    conductor's corner)."""
    import numpy as np
    edges = np.array(sorted(set(edges)))
    pts = sorted({lo, hi} | {b for b in breaks if lo <= b <= hi})
    # merge break points closer than a thousandth of h (one line each)
    merged = [pts[0]]
    for p in pts[1:]:
        if p - merged[-1] > 1e-3 * h:
            merged.append(p)
    merged[-1] = hi

    def size(x):
        d = np.maximum(0.0, np.maximum(fine_lo - x, x - fine_hi))
        sz = h + grade * d
        if hedge is not None and len(edges):
            i = np.clip(np.searchsorted(edges, x), 1, len(edges) - 1) if len(edges) > 1 else np.zeros_like(x, dtype=int)
            de = np.abs(x - edges[i]) if len(edges) == 1 else np.minimum(np.abs(x - edges[i]), np.abs(x - edges[i - 1]))
            sz = np.minimum(sz, hedge + egrade * de)
        return sz

    out = [merged[0]]
    for a, b in zip(merged[:-1], merged[1:]):
        # march from a to b, each step the least spacing over its length
        xs = [a]
        x = a
        while x < b:
            st = float(size(np.array([x]))[0])
            for _ in range(3):
                probe = np.linspace(x, min(b, x + st), 9)
                st = float(size(probe).min())
            x = x + st
            xs.append(x)
        n = len(xs) - 1
        if n > 1 and xs[-1] - b > 0.5 * (xs[-1] - xs[-2]):
            n -= 1
        # n steps: stretch the march to end at b
        xs = np.array(xs[:n + 1])
        xs = a + (xs - a) * (b - a) / (xs[-1] - a)
        out.extend(xs[1:-1].tolist())
        out.append(b)
    return np.array(out)


def film_boxes(st, conds):
    """Rectangles (x1, z1, x2, z2, k) of the conformal films around the
    shapes of their metals, outermost film first, and the films' planar
    parts where no metal is (z1, z2, k)."""
    boxes = []
    planes = []
    films = st["conformal"]

    def chain(name):
        out = [name]
        ref = films[name][1]
        while ref in films:
            out.append(ref)
            ref = films[ref][1]
        return out, ref

    order = []
    for name in films:
        ch, metal = chain(name)
        order.append((len(ch), name, ch, metal))
    # outer films (longer chains) first, so inner ones overwrite them
    order.sort(key=lambda t: -t[0])
    for _, name, ch, metal in order:
        k = films[name][0]
        over = sum(films[f][2] for f in ch)
        side = sum(films[f][3] for f in ch)
        z0 = st["metal"][metal][0]
        below = sum(films[f][4] for f in ch[1:])
        if films[name][4] > 0:
            planes.append((z0 + below, z0 + below + films[name][4], k))
        for shapes_ in conds.values():
            for s in shapes_:
                if s[0] == "rect" and s[5] == metal:
                    boxes.append((s[1] - side, s[2], s[3] + side, s[4] + over, k))
    return boxes, planes


def solve(st, conds, h, grade, refine):
    import numpy as np
    import scipy.sparse as sp
    import scipy.sparse.linalg as spl

    X0, X1, Z0, Z1 = st["domain"]
    bx, bz = [], []
    rects = [s for v in conds.values() for s in v if s[0] == "rect"]
    circles = [s for v in conds.values() for s in v if s[0] != "rect"]
    for s in rects:
        bx += [s[1], s[3]]
        bz += [s[2], s[4]]
    boxes, planes = film_boxes(st, conds)
    for b in boxes:
        bx += [b[0], b[2]]
        bz += [b[1], b[3]]
    for p in planes:
        bz += [p[0], p[1]]
    for _, _, z1, z2 in st["planar"]:
        bz += [z1, z2]
    if st["ground"] is not None:
        bz.append(st["ground"])
    # the fine window: the conductors, with a margin of a quarter of their size
    fx = [s[1] for s in rects] + [s[3] for s in rects]
    fz = [s[2] for s in rects] + [s[4] for s in rects]
    for c in circles:
        if c[0] == "disk":
            fx += [c[1] - c[3], c[1] + c[3]]
            fz += [c[2] - c[3], c[2] + c[3]]
        else:
            fx += [X0, X1]
            fz += [Z0, Z1]
    fx0, fx1, fz0, fz1 = min(fx), max(fx), min(fz), max(fz)
    pad = 0.25 * max(fx1 - fx0, fz1 - fz0, 4 * h)
    hedge = h / refine if refine > 1 else None
    ex_ = [s[1] for s in rects] + [s[3] for s in rects]
    ez_ = [s[2] for s in rects] + [s[4] for s in rects]
    xs = axis(bx, X0, X1, fx0 - pad, fx1 + pad, h, grade, ex_, hedge)
    zs = axis(bz, Z0, Z1, fz0 - pad, fz1 + pad, h, grade, ez_, hedge)
    nx, nz = len(xs), len(zs)
    # permittivity of each cell, by its centre
    xc = 0.5 * (xs[1:] + xs[:-1])
    zc = 0.5 * (zs[1:] + zs[:-1])
    eps = np.full((nx - 1, nz - 1), np.nan)
    for _, k, z1, z2 in st["planar"]:
        m = (zc >= z1) & (zc < z2)
        eps[:, m] = k
    for z1, z2, k in planes:
        m = (zc >= z1) & (zc < z2)
        eps[:, m] = k
    for x1, z1, x2, z2, k in boxes:
        mx = (xc >= x1) & (xc < x2)
        mz = (zc >= z1) & (zc < z2)
        eps[np.ix_(mx, mz)] = k
    # conductor nodes
    NX, NZ = np.meshgrid(xs, zs, indexing="ij")
    owner = np.full((nx, nz), -1, dtype=int)
    names = list(conds)
    tol = 1e-9
    for i, net in enumerate(names):
        for s in conds[net]:
            if s[0] == "rect":
                m = (NX >= s[1] - tol) & (NX <= s[3] + tol) & (NZ >= s[2] - tol) & (NZ <= s[4] + tol)
            elif s[0] == "disk":
                m = (NX - s[1]) ** 2 + (NZ - s[2]) ** 2 <= s[3] ** 2 + tol
            else:
                m = (NX - s[1]) ** 2 + (NZ - s[2]) ** 2 >= s[3] ** 2 - tol
            clash = m & (owner >= 0) & (owner != i)
            if clash.any():
                raise InputError(f"conductors {names[owner[clash][0]]} and {net} touch")
            if not m.any():
                raise InputError(f"conductor {net} covers no grid node")
            owner[m] = i
    # cells inside a conductor need no dielectric; every other must have one
    o = owner >= 0
    inside = o[:-1, :-1] & o[1:, :-1] & o[:-1, 1:] & o[1:, 1:]
    gap = np.isnan(eps) & ~inside
    if gap.any():
        i, j = np.argwhere(gap)[0]
        raise InputError(f"no dielectric at x {xc[i]:.4f} z {zc[j]:.4f} um")
    eps = np.where(np.isnan(eps), 1.0, eps)
    ground = np.zeros((nx, nz), dtype=bool)
    if st["ground"] is not None:
        jg = int(np.argmin(np.abs(zs - st["ground"])))
        ground[:, jg] = True
        ground &= owner < 0
    dx = np.diff(xs)
    dz = np.diff(zs)
    idx = np.arange(nx * nz).reshape(nx, nz)
    rows, cols, vals = [], [], []
    # links along x between (i, j) and (i+1, j): cells (i, j-1) and (i, j)
    ex = np.zeros((nx - 1, nz))
    ex[:, 1:] += eps * dz[None, :] / 2
    ex[:, :-1] += eps * dz[None, :] / 2
    gx = ex / dx[:, None]
    ez = np.zeros((nx, nz - 1))
    ez[1:, :] += eps * dx[:, None] / 2
    ez[:-1, :] += eps * dx[:, None] / 2
    gz = ez / dz[None, :]
    # a link from a free node into a circular conductor ends at the
    # circle, not at the conductor's node: its conductance is divided by
    # the fraction of the link that lies outside the conductor (the
    # Shortley-Weller treatment of a curved boundary)
    for ci, net in enumerate(names):
        for s in conds[net]:
            if s[0] == "rect":
                continue
            cx, cz, r = s[1], s[2], s[3]
            inner = s[0] == "disk"
            for g_, shift in ((gx, (1, 0)), (gz, (0, 1))):
                pa = (slice(0, nx - shift[0]), slice(0, nz - shift[1]))
                pb = (slice(shift[0], nx), slice(shift[1], nz))
                for p_, q_ in ((pa, pb), (pb, pa)):
                    px, pz = NX[p_], NZ[p_]
                    qx, qz = NX[q_], NZ[q_]
                    rp = np.hypot(px - cx, pz - cz)
                    rq = np.hypot(qx - cx, qz - cz)
                    inq = (rq <= r + tol) if inner else (rq >= r - tol)
                    hit = (owner[q_] == ci) & (owner[p_] != ci) & inq
                    if not hit.any():
                        continue
                    # t in (0, 1]: where the segment p -> q meets the circle
                    ux, uz = qx - px, qz - pz
                    A = ux * ux + uz * uz
                    B = 2 * (ux * (px - cx) + uz * (pz - cz))
                    C = rp * rp - r * r
                    disc = np.sqrt(np.maximum(B * B - 4 * A * C, 0.0))
                    t1 = (-B - disc) / (2 * A)
                    t2 = (-B + disc) / (2 * A)
                    t = np.clip(t1 if inner else t2, 1e-3, 1.0)
                    g_[hit] /= t[hit]
    a = idx[:-1, :].ravel(); b = idx[1:, :].ravel(); g = gx.ravel()
    c = idx[:, :-1].ravel(); d = idx[:, 1:].ravel(); q = gz.ravel()
    I = np.concatenate([a, b, c, d]); J = np.concatenate([b, a, d, c]); V = np.concatenate([g, g, q, q])
    n = nx * nz
    L = sp.coo_matrix((-V, (I, J)), shape=(n, n)).tocsr()
    L = L + sp.diags(-np.asarray(L.sum(axis=1)).ravel())
    fixed = (owner.ravel() >= 0) | ground.ravel()
    free = ~fixed
    Lff = L[free][:, free].tocsc()
    Lfc = L[free][:, fixed]
    lu = spl.splu(Lff)
    own = owner.ravel()
    owned_fixed = own[fixed]
    cap = np.zeros((len(names), len(names)))
    for i, _ in enumerate(names):
        vfix = (owned_fixed == i).astype(float)
        vfree = lu.solve(-(Lfc @ vfix))
        v = np.zeros(n)
        v[fixed] = vfix
        v[free] = vfree
        qn = L @ v
        for j, _ in enumerate(names):
            cap[j, i] = EPS0 * qn[own == j].sum()
    return cap, names, (nx, nz)


def main(argv):
    import argparse
    p = argparse.ArgumentParser(add_help=True)
    p.add_argument("stack")
    p.add_argument("geometry")
    p.add_argument("--h", type=float, required=True)
    p.add_argument("--grade", type=float, required=True)
    p.add_argument("--refine", type=float, required=True)
    a = p.parse_args(argv)
    if not a.h > 0 or not a.grade >= 0 or not a.refine >= 1:
        raise InputError("grid spacing must be positive, grade not negative, refine at least 1")
    st = read_stack(a.stack)
    conds = read_geometry(a.geometry, st)
    cap, names, (nx, nz) = solve(st, conds, a.h, a.grade, a.refine)
    out = [f"grid {nx} {nz}"]
    for i, ni in enumerate(names):
        for j in range(i + 1, len(names)):
            out.append(f"coupling {ni} {names[j]} {-0.5 * (cap[i, j] + cap[j, i]):.6f}")
    for i, ni in enumerate(names):
        out.append(f"ground {ni} {cap[i].sum():.6f}")
        out.append(f"total {ni} {cap[i, i]:.6f}")
    print("\n".join(out))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except InputError as e:
        sys.stderr.write(f"field2d: {e}\n")
        sys.exit(2)
