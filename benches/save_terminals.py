"""Lists every MOS terminal of an expanded ngspice listing in an ngspice variable, for the deck to save."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from kotix import measure  # noqa: E402

GROUND = ("0", "gnd")
VARIABLE = "mos_terminals"

# ngspice 45 dropped a 32,000-character set line without a word in a trial here
# (28,700 passed), so longer lists are refused.
LONGEST = 16000


def terminals(listing):
    # the post's own parser, so that the saved nodes are the ones it rates
    devices = measure.mos_devices(listing)
    if not devices:
        raise measure.MeasureError("no MOS devices in the listing")
    return sorted({node for _, _, nodes in devices.values() for node in nodes if node not in GROUND})


def script(nodes):
    line = f"set {VARIABLE} = ( {' '.join(nodes)} )"
    if len(line) > LONGEST:
        raise measure.MeasureError(f"{len(nodes)} nodes make a {len(line)}-character line")
    # A plain title line would make source load the file as a new, empty
    # circuit; *ng_script marks it as commands alone.
    return "\n".join(["*ng_script", ".control", line, ".endc", ""])


def main(listing_path, script_path):
    # a failed run leaves no script, so that the deck's source stops ngspice
    if os.path.exists(script_path):
        os.remove(script_path)
    try:
        with open(listing_path) as stream:
            listing = stream.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {listing_path}: {error}") from None
    text = script(terminals(listing))
    partial = script_path + ".part"
    with open(partial, "w") as stream:
        stream.write(text)
    os.replace(partial, script_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: save_terminals.py LISTING SCRIPT", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except measure.MeasureError as error:
        print(f"save_terminals: {error}", file=sys.stderr)
        sys.exit(1)
