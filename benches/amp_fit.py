import os
import sys

import numpy as np

FIT_RANGE = 0.05  # V differential at the amplifier input


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 4 or data.shape[0] < 8:
        raise ValueError(f"{path}: expected columns vid, vod, vid, voc over a sweep")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    vid, vod, voc = data[:, 0], data[:, 1], data[:, 3]
    if not np.allclose(vid, data[:, 2]):
        raise ValueError(f"{path}: sweep columns disagree")
    if np.any(np.diff(vid) <= 0):
        raise ValueError(f"{path}: sweep is not increasing")
    if vid[0] > -FIT_RANGE + 1e-6 or vid[-1] < FIT_RANGE - 1e-6:
        raise ValueError(f"{path}: sweep does not cover +-{FIT_RANGE * 1e3:.0f} mV")
    return vid, vod, voc


def cubic_fit(vid, vod):
    """Signed coefficients of the cubic through the sweep inside the fit range, highest power first."""
    inside = np.abs(vid) <= FIT_RANGE + 1e-9
    if np.count_nonzero(inside) < 8:
        raise ValueError("too few points inside the fit range")
    coefficients = np.polyfit(vid[inside], vod[inside], 3)
    if coefficients[2] == 0:
        raise ValueError("zero gain")
    return coefficients


def output_common_mode(vid, voc):
    return float(np.interp(0.0, vid, voc))


def fit(vid, vod, voc):
    cubic, square, alpha, offset = cubic_fit(vid, vod)
    return {
        "beta_alpha": abs(cubic / alpha),
        "gain": alpha,
        "ocm_v": output_common_mode(vid, voc),
        "offset_mv": 1e3 * input_offset((cubic, square, alpha, offset)),
    }


def input_offset(coefficients):
    """Input-referred offset: the differential input at which the fitted output is zero, nearest to 0 V."""
    roots = np.roots(coefficients)
    real = roots[(np.abs(roots.imag) < 1e-12) & (np.abs(roots.real) <= FIT_RANGE + 1e-9)].real
    if len(real) == 0:
        raise ValueError(f"the output does not cross zero within +-{FIT_RANGE * 1e3:.0f} mV")
    return float(real[np.argmin(np.abs(real))])


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "amp_dc.txt")
    figures = fit(*load(path))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
