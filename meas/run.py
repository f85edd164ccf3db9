"""What a post script needs from the run that called it: the run folder and the corner's
supplies, from the environment that signoff sets ($SIGNOFF_DIR, $SIGNOFF_VDD, ...)."""

import math
import os

from .errors import MeasError


def run_env(*names, env=None):
    """The corner's values SIGNOFF_<NAME> as floats, in the order asked.

    A variable that is missing, empty or not a finite number raises MeasError."""
    env = os.environ if env is None else env
    out = []
    for name in names:
        key = "SIGNOFF_" + name.upper()
        text = env.get(key, "")
        try:
            value = float(text)
        except ValueError:
            raise MeasError(f"{key} is not set or not a number: {text!r}") from None
        if not math.isfinite(value):
            raise MeasError(f"{key} is not a finite number: {text!r}")
        out.append(value)
    return out[0] if len(out) == 1 else tuple(out)


def run_file(name, env=None):
    """The path of a file that the deck wrote into its run folder ($SIGNOFF_DIR, else '.')."""
    env = os.environ if env is None else env
    return os.path.join(env.get("SIGNOFF_DIR") or ".", name)
