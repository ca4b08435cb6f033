"""The logic's training rules, stated on the model"""
import numpy as np

from model.pulse import CODES, ModelError

TRIM_LIMIT = 63
THRESHOLD_LIMIT = 31


def b1_code(post_cursors):
    """Code at which sign-sign LMS on b1 settles, from the first post-cursor at each code

    The update b1 <- b1 + mu e[k] d[k-1] raises b1 while the first post-cursor, as the error
    sampler sees it, is positive, and lowers it while it is negative. Training starts at code 0, so
    the code dithers about the first crossing of zero, and the code nearer zero is taken. The
    cursor must fall as b1 rises; at either end the code stays there.
    """
    post = np.asarray(post_cursors, dtype=float)
    if post.shape != (CODES,) or not np.all(np.isfinite(post)):
        raise ModelError(f"need {CODES} finite post-cursors, one for each b1 code")
    if post[0] <= 0:
        return 0
    crossing = np.nonzero(post <= 0)[0]
    if crossing.size == 0:
        return CODES - 1
    code = int(crossing[0])
    return code if abs(post[code]) <= abs(post[code - 1]) else code - 1


def threshold_code(main, trip, lsb):
    """Threshold code at which thr <- thr + mu e[k] settles on the bits where d[k] = 1

    The error sampler then decides above and below equally often on those bits, at their median,
    which is the main cursor because the ISI is symmetric. trip is the error sampler's trip with
    its trim applied, and lsb the threshold's volts per code.
    """
    if not lsb > 0:
        raise ModelError("threshold LSB must be positive")
    return int(np.clip(np.rint((main - trip) / lsb), -THRESHOLD_LIMIT, THRESHOLD_LIMIT))


def calibrate(trip, lsb, limit=TRIM_LIMIT):
    """Trim code and residual trip that offset calibration leaves, and whether it ran out

    With cal high the sampler sees zero. The loop raises the trim while the sampler decides more
    ones than zeros (its trip below zero) and lowers it otherwise, and stops at the first code
    where that flips. The counts are taken as noise-free. Returns (code, residual, cal_fail).
    """
    if not lsb > 0:
        raise ModelError("trim LSB must be positive")
    direction = 1 if trip < 0 else -1
    code = 0
    while True:
        if abs(code + direction) > limit:
            return code, trip + code * lsb, True
        code += direction
        residual = trip + code * lsb
        if (residual < 0) != (direction > 0):
            return code, residual, False
