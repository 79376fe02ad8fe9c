"""Signed distance of a point from the edge of the convex hull of source states, in the Gamma plane."""

import math


def convex_hull(points):
    """Vertices of the convex hull of complex points, counter-clockwise (monotone chain)."""
    ordered = sorted({(p.real, p.imag) for p in points})

    def cross(o, a, b):
        return (a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0])

    lower, upper = [], []
    for p in ordered:
        while len(lower) >= 2 and cross(lower[-2], lower[-1], p) <= 0:
            lower.pop()
        lower.append(p)
    for p in reversed(ordered):
        while len(upper) >= 2 and cross(upper[-2], upper[-1], p) <= 0:
            upper.pop()
        upper.append(p)
    return [complex(*p) for p in lower[:-1] + upper[:-1]]


def margin(points, point):
    """Distance of point inside the hull of points (positive inside, negative outside the nearest edge line)."""
    points = list(points)
    if not all(math.isfinite(p.real) and math.isfinite(p.imag) for p in points + [point]):
        raise ValueError("a point is not finite")
    vertices = convex_hull(points)
    if len(vertices) < 3:
        raise ValueError("the points span no area")
    nearest = math.inf
    for a, b in zip(vertices, vertices[1:] + vertices[:1]):
        edge = b - a
        # inward normal of a counter-clockwise edge
        inward = complex(-edge.imag, edge.real) / abs(edge)
        offset = point - a
        nearest = min(nearest, offset.real * inward.real + offset.imag * inward.imag)
    return nearest
