#!/bin/bash
# draws doc/tia_cal_layout.png from the routed logic in build/flow (run flow/run.sh first)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
odb=$root/build/flow/results/sky130hd/tia_cal/base/6_final.odb
[ -s "$odb" ] || { echo "missing $odb, run flow/run.sh first" >&2; exit 1; }

script=$(mktemp)
trap 'rm -f "$script"' EXIT
cat > "$script" <<TCL
read_db $odb
gui::fit
gui::set_display_controls "Nets/Power" visible false
gui::set_display_controls "Nets/Ground" visible false
save_image -width 480 $root/doc/tia_cal_layout.png
TCL
QT_QPA_PLATFORM=offscreen openroad -no_splash -exit -no_init <<TCL
gui::show "source $script" false
TCL

# a palette of 32 colours keeps the picture small
"$root/.venv/bin/python" -c "
import sys
from PIL import Image
Image.open(sys.argv[1]).convert('RGB').quantize(32).save(sys.argv[1], optimize=True)
" "$root/doc/tia_cal_layout.png"
