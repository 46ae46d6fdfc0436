"""Model figures"""
from __future__ import annotations

import math
from dataclasses import replace

from .design import pump_current_by_band
from .lock import LogicTiming, lock_time
from .loop import dynamics, used_points
from .noise import jitter, jitter_at
from .params import LoopParams


def report(params: LoopParams, timing: LogicTiming | None = None,
           bias_noise: list[tuple[float, float]] | None = None) -> dict[str, float]:
    """Every figure of the model bench, each from the sampled model at PARAMS' corner.

    BIAS_NOISE, the bias block's part of the varactor feed's noise (V^2/Hz at vctrl), adds its
    jitter at the worst point as jitter_bias_ps."""
    params.validate()
    points = used_points(params)
    figures = {key: value for key, value in dynamics(params, points).items() if key.endswith(("_mhz", "_deg"))}
    noisiest = jitter(params, points)
    figures.update({key: value for key, value in noisiest.items() if key.endswith("_ps")})
    if bias_noise is not None:
        alone = replace(params, vctrl_noise_v2hz=bias_noise)
        figures["jitter_bias_ps"] = jitter_at(alone, *noisiest["jitter_at"])["jitter_vctrl_ps"]
    locking = lock_time(params, timing=timing)
    figures["lock_time_us"] = locking["lock_time_us"]
    figures["lock_failures"] = locking["lock_failures"]
    figures["used_points"] = len(points)

    # pump current that would centre this corner's crossings in 3-6 MHz
    figures["icp_centred_ua"] = pump_current_by_band([params], groups=1)[0] * 1e6
    return figures


def typical() -> LoopParams:
    """The typical loop with placeholder tuning and noise for a quick look.

    The noise entries are not measurements. They sit near the jitter budget (ring 0.3, pump and
    filter 0.4, divider 0.3, reference 0.15 ps) so that every path of the model runs, and the
    model bench replaces each with its measured value.
    """
    offsets = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9]
    return LoopParams(
        icp_noise_a2hz=[(f, 2e-24 * (1 + 1e6 / f)) for f in offsets],
        vco_pn_dbchz=[(f, -100.0 - 20 * math.log10(f / 1e6) + 10 * math.log10(1 + 3e5 / f)) for f in offsets],
        vctrl_noise_v2hz=[(f, 1e-16 * (1 + 1e5 / f)) for f in offsets],
        divider_pn_dbchz=-145.0,
    )
