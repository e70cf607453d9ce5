import argparse
import re
import sys

from . import kit, sim

if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="one conversion of the whole converter, from the transistors")
    parser.add_argument("--vin", type=float, default=0.3, help="differential input in volts")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", default="build/runs/convert")
    arguments = parser.parse_args()
    deck = sim.ROOT / arguments.out / "conversion_input.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(f"conversion at vin = {arguments.vin}\n.param vin={arguments.vin}\n.include benches/conversion.inc\n")
    done = sim.run(deck, arguments.corner, deck.parent)
    found = dict(re.findall(r"(?m)^(code|k65|y64_mv|cm_error_mv|idd_ma)\s*=\s*(\S+)", done.stdout))
    if "code" not in found:
        sys.exit(f"the conversion printed no code; see {deck.parent}")
    ideal = 227.5 + 224 * arguments.vin
    print(f"vin = {arguments.vin:+.4f} V at {arguments.corner}: CODE = {float(found['code']):.0f} (ideal {ideal:.1f}), "
          f"y[64] = {float(found['y64_mv']):.1f} mV, supply {float(found['idd_ma']):.3f} mA")
