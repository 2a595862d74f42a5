# ------------------------------------------------------------------
# sizing.py  stage sizes of tapered inverter chains
# ------------------------------------------------------------------
import math

RULES = {
    "geometric": {"rule": True, "first": True, "ratio": False, "count": True},
    "zhou": {"rule": True, "first": True, "a": True, "epsilon": True, "count": True},
}
DEFAULT_RATIO = math.e


def geometric(first, ratio, count):
    return [first * ratio ** stage for stage in range(count)]


def zhou(first, a, epsilon, count):
    """Pseudo-fixed ratio: the stage ratio grows by (1 + epsilon) each stage."""
    return [first * a ** stage * (1 + epsilon) ** (stage * (stage + 1) / 2)
            for stage in range(count)]


def sizes(stages):
    if stages["rule"] == "geometric":
        return geometric(stages["first"], stages.get("ratio", DEFAULT_RATIO), stages["count"])
    return zhou(stages["first"], stages["a"], stages["epsilon"], stages["count"])


def ideal_count(load, gate):
    """Stage count ln(C_L / C_g) of a chain with stage ratio e."""
    return math.log(load / gate)
