import math

import numpy as np

LINE_STEPS = (200, 210, 215, 225, 230, 235)


def line_level(ns, steps=LINE_STEPS):
    """The line deck's input at times in ns: ramp, 25 MHz cosine and full-scale steps."""
    level = np.where(ns < 40, -0.3, -0.3 + 0.6 * (ns - 40) / 80)
    level = np.where(ns < 120, level, 0.3 * np.cos(2 * math.pi * 0.025 * (ns - 120)))
    level = np.where(ns < 200, level, 0.3)
    for step in steps:
        level = np.where(ns < step, level, -level)
    return level


def pulse(time, crossings, width, rise=20e-12):
    """Trapezoid pulses of height 1.8 V whose rising edges cross 0.9 V at crossings."""
    level = np.zeros(time.size)
    for start in crossings - rise / 2:
        up = np.clip((time - start) / rise, 0.0, 1.0)
        down = np.clip((time - start - width) / rise, 0.0, 1.0)
        level = np.maximum(level, up - down)
    return 1.8 * level
