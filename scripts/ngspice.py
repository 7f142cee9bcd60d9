# ============================================================================
# ngspice.py              start-up file for hand ngspice runs
# ============================================================================
import os
from pathlib import Path

KIT_OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


def spiceinit(extra=()):
    """One thread, HSPICE compatibility and the kit's compiled models, then extra OSDI files."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set ngbehavior=hsa", "set num_threads=1"]
    lines += [f"osdi {osdi / name}.osdi" for name in KIT_OSDI]
    lines += [f"osdi {path}" for path in extra]
    return "\n".join(lines) + "\n"
