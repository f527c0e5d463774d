#!/usr/bin/env bash
set -euo pipefail

gatil=${1:-${GATIL:-bin/gatil}}
widths="0.35 0.69 1.41 2.85 5.73"
config=signoff/sweep.toml

: "${PDK_ROOT:?is not set}"
if [ ! -f signoff/tiles.limits.toml ]; then
    echo "sweep.sh: run it from a root that holds signoff/tiles.limits.toml" >&2
    exit 1
fi

# descriptions
mkdir -p tiles
cells=()
for width in $widths; do
    for ((nm = 500; nm <= 550; nm += 5)); do
        length=$(printf '0.%03d' "$nm")
        cell=rsw_${width/./p}_${length/./p}
        cells+=("$cell")
        cat > "tiles/$cell.tile" <<EOF
cell $cell
device res_high_po w=$width l=$length
unit A p=ra n=rb series=2 parallel=2
unit B p=rc n=rd series=2 parallel=2
dummy net=vss
rows
  DABBAD
  DBAABD
ring ptap net=vss
EOF
    done
done

# views
"$gatil" build --out build tiles/rsw_*.tile

# configuration
{
    echo 'include = "signoff/tiles.limits.toml"'
    echo
    echo '[library]'
    echo 'cells = ['
    printf '  "%s",\n' "${cells[@]}"
    echo ']'
    echo 'layout = "build/gds/{cell}.gds"'
    echo 'schematic = "build/spice/{cell}.spice"'
    echo 'lef = ["build/lef/{cell}.lef"]'
} > "$config"

# drc
signoff run "$config" --only drc -v
