import math

import numpy as np

DELAYS = {"rise": "cell_rise", "fall": "cell_fall"}


class StatisticsError(Exception):
    pass


def moments(values, where):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise StatisticsError(f"{where}: {values.size} samples, at least two are needed")
    if not np.all(np.isfinite(values)):
        raise StatisticsError(f"{where}: a sample is not finite")
    return float(values.mean()), float(values.std(ddof=1))


def early_late(means):
    """Indices of the smallest and the largest mean; equal means go to the lower index."""
    if not means:
        raise StatisticsError("no states to choose from")
    early = late = 0
    for index, mean in enumerate(means):
        if mean < means[early]:
            early = index
        if mean > means[late]:
            late = index
    return early, late


def ordering(mean_early, sigma_early, mean_late, sigma_late):
    """Df <= Df+DD <= Ds-DD <= Ds with Df, Ds the early mean less and the late mean plus three sigma."""
    fastest = mean_early - 3 * sigma_early
    slowest = mean_late + 3 * sigma_late
    delta = mean_late - mean_early
    holds = fastest <= fastest + delta <= slowest - delta <= slowest
    return {"Df": fastest, "Ds": slowest, "DD": delta, "holds": bool(holds),
            "limit": 3 * (sigma_early + sigma_late)}


def arc_ordering(states, means, sigmas):
    """Per edge and grid point: early and late state, DD and whether the ordering holds.

    means and sigmas map state label -> quantity -> 2-D list. An edge is ordered over the states that
    measure it, which for a three-state arc is the one state of the edge.
    """
    result = {}
    for edge, quantity in DELAYS.items():
        holding = [state for state in states if quantity in means[state]]
        if not holding:
            raise StatisticsError(f"no state measures {quantity}")
        rows = len(means[holding[0]][quantity])
        columns = len(means[holding[0]][quantity][0])
        table = []
        for i in range(rows):
            row = []
            for j in range(columns):
                values = [means[state][quantity][i][j] for state in holding]
                early, late = early_late(values)
                figure = ordering(values[early], sigmas[holding[early]][quantity][i][j],
                                  values[late], sigmas[holding[late]][quantity][i][j])
                figure.update(early=holding[early], late=holding[late])
                row.append(figure)
            table.append(row)
        result[edge] = table
    return result


def classify(arc_table):
    holds = all(point["holds"] for table in arc_table.values() for row in table for point in row)
    return "tracking" if holds else "state-dominated"


def chance_miss_probability(samples_a, samples_b, share, steps=200000):
    """Chance that two correct sample sigmas of one normal population differ by more than share of the second.

    The squared ratio of the two sample sigmas follows an F distribution; it is integrated numerically.
    """
    d1, d2 = samples_a - 1, samples_b - 1

    def log_pdf(x):
        return (0.5 * (d1 * math.log(d1) + d2 * math.log(d2)) + (d1 / 2 - 1) * np.log(x)
                - 0.5 * (d1 + d2) * np.log(d2 + d1 * x)
                - (math.lgamma(d1 / 2) + math.lgamma(d2 / 2) - math.lgamma((d1 + d2) / 2)))

    low, high = (1 - share) ** 2, (1 + share) ** 2
    x = np.linspace(low, high, steps)
    inside = np.trapezoid(np.exp(log_pdf(x)), x)
    return float(max(0.0, 1.0 - inside))
