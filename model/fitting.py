"""Least-squares fits in plain Python."""
import math

ITERATIONS = 200


def solve(matrix, vector):
    """Solve a small dense system by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if rows[pivot][col] == 0.0:
            raise ValueError("singular system")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, size):
            factor = rows[r][col] / rows[col][col]
            for k in range(col, size + 1):
                rows[r][k] -= factor * rows[col][k]
    solution = [0.0] * size
    for r in range(size - 1, -1, -1):
        total = rows[r][size] - sum(rows[r][k] * solution[k] for k in range(r + 1, size))
        solution[r] = total / rows[r][r]
    return solution


def linear_fit(columns, values):
    """Least squares of values against the given basis columns; returns the coefficients."""
    count = len(columns)
    normal = [[sum(a * b for a, b in zip(columns[i], columns[j])) for j in range(count)] for i in range(count)]
    right = [sum(a * v for a, v in zip(columns[i], values)) for i in range(count)]
    return solve(normal, right)


def levenberg_marquardt(residuals, start, iterations=ITERATIONS, step=1e-6):
    """Minimise the sum of squared residuals(x) from start; returns (x, rms of the residuals)."""
    x = list(start)
    current = residuals(x)
    cost = sum(r * r for r in current)
    damping = 1e-3
    for _ in range(iterations):
        # numeric Jacobian
        jacobian = []
        for k in range(len(x)):
            delta = step * max(1.0, abs(x[k]))
            shifted = list(x)
            shifted[k] += delta
            jacobian.append([(a - b) / delta for a, b in zip(residuals(shifted), current)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(len(x))]
                  for i in range(len(x))]
        gradient = [sum(a * r for a, r in zip(jacobian[i], current)) for i in range(len(x))]
        improved = False
        while damping < 1e12:
            damped = [[normal[i][j] * (1.0 + damping if i == j else 1.0) for j in range(len(x))]
                      for i in range(len(x))]
            for i in range(len(x)):
                if damped[i][i] == 0.0:
                    damped[i][i] = damping
            try:
                change = solve(damped, [-g for g in gradient])
            except ValueError:
                damping *= 10.0
                continue
            trial = [a + b for a, b in zip(x, change)]
            try:
                trial_residuals = residuals(trial)
            except (OverflowError, ValueError, ZeroDivisionError):
                damping *= 10.0
                continue
            trial_cost = sum(r * r for r in trial_residuals)
            if trial_cost < cost:
                relative = (cost - trial_cost) / max(cost, 1e-300)
                x, current, cost = trial, trial_residuals, trial_cost
                damping = max(damping / 10.0, 1e-12)
                improved = True
                break
            damping *= 10.0
        if not improved or relative < 1e-12:
            break
    return x, math.sqrt(cost / max(len(current), 1))
