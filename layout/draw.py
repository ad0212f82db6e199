# ============================================================================
# draw.py    Draws one henspan block to GDS
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pa_bias   # noqa: E402
import pa_dac    # noqa: E402
import pa_out    # noqa: E402

BLOCKS = {
    "pa_bias": pa_bias.draw_pa_bias,
    "pa_dac":  pa_dac.draw_pa_dac,
    "pa_out":  pa_out.draw_pa_out,
}


def main(argv):
    if len(argv) != 3 or argv[1] not in BLOCKS:
        sys.exit("usage: draw.py {%s} OUT.gds" % ",".join(sorted(BLOCKS)))
    block = BLOCKS[argv[1]]()
    block.write(argv[2])


if __name__ == "__main__":
    main(sys.argv)
