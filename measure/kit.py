import os
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
# the kit's compiled device models, which ngspice loads before it reads a deck
OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def spiceinit(settings=()):
    """An ngspice start file: one thread, the kit's device models, and any further settings."""
    lines = ["set num_threads=1", "set ng_nomodcheck", *settings]
    lines += [f"osdi {KIT / 'libs.tech' / 'ngspice' / 'osdi' / name}" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"
