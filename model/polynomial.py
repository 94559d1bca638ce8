import numpy
from numpy.polynomial import chebyshev


class FitError(Exception):
    pass


class Polynomial:
    """A vector of polynomials in several variables, as sums of products of Chebyshev polynomials.

    f_k(v) = sum over a, b, ... of c[k, a, b, ...] T_a(u_1) T_b(u_2) ..., with u_j = (v_j - centre_j) / half_width_j,
    so that each variable spans -1 to 1 over the fitted range and the least-squares problem stays well conditioned.
    """

    def __init__(self, centre, half_width, coefficients):
        self.centre = numpy.asarray(centre, dtype=float)
        self.half_width = numpy.asarray(half_width, dtype=float)
        self.coefficients = numpy.asarray(coefficients, dtype=float)
        if self.coefficients.ndim != len(self.centre) + 1 or len(self.half_width) != len(self.centre):
            raise FitError("the coefficients do not have one axis for each variable and one for the outputs")
        if not numpy.all(self.half_width > 0):
            raise FitError("a variable spans no range")

    @property
    def degrees(self):
        return tuple(size - 1 for size in self.coefficients.shape[1:])

    def scaled(self, points):
        points = numpy.atleast_2d(numpy.asarray(points, dtype=float))
        if points.shape[1] != len(self.centre):
            raise FitError(f"a point has {points.shape[1]} coordinates, not {len(self.centre)}")
        return (points - self.centre) / self.half_width

    def inside(self, points, margin=1e-9):
        return bool(numpy.all(numpy.abs(self.scaled(points)) <= 1 + margin))

    def __call__(self, points):
        """The outputs at each point, as an array of points by outputs."""
        scaled = self.scaled(points)
        result = self.coefficients
        for axis, degree in enumerate(self.degrees):
            basis = chebyshev_basis(scaled[:, axis], degree)
            if axis == 0:
                result = numpy.einsum("pa,ka...->pk...", basis, result)
            else:
                result = numpy.einsum("pa,pka...->pk...", basis, result)
        return result

    def derivative(self, points, variable):
        """The outputs' partial derivatives with respect to one variable, in the variable's own unit."""
        coefficients = chebyshev.chebder(self.coefficients, axis=variable + 1) / self.half_width[variable]
        padding = [(0, 0)] * self.coefficients.ndim
        padding[variable + 1] = (0, 1)
        return Polynomial(self.centre, self.half_width, numpy.pad(coefficients, padding))(points)

    @classmethod
    def fit(cls, points, values, degrees):
        """Least-squares fit of each column of values over points that form a whole grid, with the given degree in
        each variable and every product of terms."""
        levels, table = grid(points, values)
        if len(levels) != len(degrees):
            raise FitError(f"the points have {len(levels)} coordinates for {len(degrees)} degrees")
        return cls.on_grid(levels, table, degrees)

    @classmethod
    def on_grid(cls, levels, table, degrees):
        """The fit to a table of values on the grid of levels.

        On a grid the least-squares problem separates: the coefficients are the values with the pseudo-inverse of
        each variable's one-dimensional Chebyshev matrix applied along its axis.
        """
        for axis, (found, degree) in enumerate(zip(levels, degrees)):
            if len(found) <= degree:
                raise FitError(f"variable {axis} takes {len(found)} values, too few for degree {degree}")
        centre, half_width = span(levels)
        coefficients = numpy.moveaxis(table, -1, 0)
        for axis, (found, degree) in enumerate(zip(levels, degrees)):
            inverse = numpy.linalg.pinv(chebyshev.chebvander((found - centre[axis]) / half_width[axis], degree))
            coefficients = numpy.moveaxis(numpy.tensordot(inverse, coefficients, axes=([1], [axis + 1])), 0, axis + 1)
        return cls(centre, half_width, coefficients)


def chebyshev_basis(u, degree):
    """T_0(u) to T_degree(u) at each u, as points by degrees.

    Inside -1 to 1 this is cos(k arccos u) in one step, since the recurrence costs a numpy call for each degree and
    the model evaluates a few points at a time. Outside, the recurrence serves.
    """
    u = numpy.asarray(u, dtype=float)
    if numpy.all(numpy.abs(u) <= 1):
        return numpy.cos(numpy.arccos(u)[:, None] * numpy.arange(degree + 1))
    return chebyshev.chebvander(u, degree)


def span(levels):
    """Centre and half-width of each variable's levels."""
    centre = numpy.array([(found[0] + found[-1]) / 2 for found in levels])
    half_width = numpy.array([(found[-1] - found[0]) / 2 for found in levels])
    return centre, half_width


def grid(points, values):
    """The levels that each variable takes, and the values at each place of the whole grid that they form, as an
    array of levels by levels ... by outputs. Points repeated on the grid are averaged."""
    points = numpy.atleast_2d(numpy.asarray(points, dtype=float))
    values = numpy.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    if len(points) != len(values):
        raise FitError(f"{len(points)} points against {len(values)} values")

    levels, indices = [], []
    for axis in range(points.shape[1]):
        _, index = numpy.unique(numpy.round(points[:, axis], 9), return_inverse=True)
        index = index.ravel()
        levels.append(numpy.bincount(index, weights=points[:, axis]) / numpy.bincount(index))
        indices.append(index)
    shape = tuple(len(found) for found in levels)
    flat = numpy.ravel_multi_index(indices, shape)
    counts = numpy.bincount(flat, minlength=int(numpy.prod(shape)))
    if numpy.any(counts == 0):
        raise FitError(f"the points leave {int(numpy.sum(counts == 0))} of the {counts.size} places of their grid empty")
    table = numpy.zeros((counts.size, values.shape[1]))
    numpy.add.at(table, flat, values)
    return levels, (table / counts[:, None]).reshape(*shape, values.shape[1])


def held_out(levels, table, degrees, axis):
    """Each level of one variable as predicted by the fit to the table without it, and the gain of each prediction.

    Along that axis, level i is predicted as sum over j != i of w_ij f_j, where w_i are the weights of the
    least-squares fit of the given degree to the other levels, evaluated at level i. The other axes are fitted as
    usual. The gain sqrt(sum_j w_ij^2) is how much noise on the other levels reaches the prediction: near 1 where
    the others surround level i closely, far above 1 where it must be extrapolated, as at the ends of equally spaced
    levels at a high degree.
    """
    count, degree = len(levels[axis]), degrees[axis]
    if count < degree + 2:
        raise FitError(f"variable {axis} takes {count} values, too few to leave one out at degree {degree}")
    centre, half_width = span(levels)
    operators = []
    for other, (found, order) in enumerate(zip(levels, degrees)):
        scaled = (found - centre[other]) / half_width[other]
        if other != axis:
            matrix = chebyshev.chebvander(scaled, order)
            operators.append(matrix @ numpy.linalg.pinv(matrix))
            continue
        weights = numpy.zeros((count, count))
        for level in range(count):
            kept = numpy.arange(count) != level
            weights[level, kept] = chebyshev.chebvander(scaled[level:level + 1], order) @ numpy.linalg.pinv(
                chebyshev.chebvander(scaled[kept], order))
        operators.append(weights)

    predicted = table
    for other, operator in enumerate(operators):
        predicted = numpy.moveaxis(numpy.tensordot(operator, predicted, axes=([1], [other])), 0, other)
    return predicted, numpy.sqrt(numpy.sum(operators[axis] ** 2, axis=1))
