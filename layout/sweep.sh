#!/usr/bin/env bash
# DRC, LVS and the space beside wide lines of the committed design and of every layout test variant, each in a copy of the project.
set -uo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
out=$root/build/sweep
jobs=4
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export PYTHON_EXE=${PYTHON_EXE:-python3}

# ONE VARIANT
# The copy holds the tracked files of HEAD with the working tree's layout/ over them, so that
# uncommitted work outside layout/ does not decide a layout verdict. The copy needs nothing of
# build/: the schematic, the layout and signoff's logs are written there.
run_variant() {
    local name=$1 params=$2
    local dir=$out/$name
    rm -rf "$dir"
    mkdir -p "$dir"
    git -C "$root" archive HEAD | tar -C "$dir" -xf -
    git -C "$root" ls-files -z layout | tar -C "$root" --null -T - -cf - | tar -C "$dir" -xf -
    if [ "$params" != designs/tia/params.tcl ]; then
        cp "$root/$params" "$dir/designs/tia/params.tcl"
    fi

    local start=$SECONDS step
    (
        cd "$dir" || exit 11
        bin/bharal schematic tia || exit 11
        make --no-print-directory build/layout/tia.gds || exit 12
        signoff run signoff/tia.toml --only drc,lvs
    ) > "$dir/sweep.log" 2>&1
    case $? in
        11) step="schematic failed" ;;
        12) step="layout failed" ;;
        *) step="no report" ;;
    esac

    # Space beside wide lines
    local wide
    if [ -f "$dir/build/layout/tia.gds" ]; then
        "$PYTHON_EXE" "$dir/layout/wide_space.py" "$dir/build/layout/tia.gds" > "$dir/wide_space.log" 2>&1
        case $? in
            0) wide=pass ;;
            1) wide=fail ;;
            *) wide=unread ;;
        esac
    else
        wide="no layout"
    fi

    # Verdicts and area
    # A check that report.json does not hold, or a report that cannot be read, is a failure.
    "$PYTHON_EXE" - "$dir" "$name" "$step" "$wide" $((SECONDS - start)) > "$dir/result" <<'EOF'
import json
import sys

directory, name, step, wide, seconds = sys.argv[1:]
verdicts = {}
try:
    with open(f"{directory}/build/signoff/tia/report.json") as channel:
        checks = json.load(channel)["checks"]
    for check in ("drc", "lvs"):
        verdicts[check] = checks[check]["status"] if check in checks else "missing"
except (OSError, ValueError, KeyError, TypeError):
    verdicts = {"drc": f"unread ({step})", "lvs": f"unread ({step})"}

area = "none"
try:
    import klayout.db as db
    layout = db.Layout()
    layout.read(f"{directory}/build/layout/tia.gds")
    box = layout.top_cell().dbbox()
    area = f"{box.width():.2f} x {box.height():.2f} = {box.width() * box.height():.0f}"
except Exception as problem:
    area = f"none ({type(problem).__name__})"

print("\t".join([name, verdicts["drc"], verdicts["lvs"], wide, area, seconds]))
EOF
}
export -f run_variant
export root out

# VARIANTS
# The committed design comes first and reads its own params file.
variants=(committed designs/tia/params.tcl)
for file in tests/cases/layout_variant_*.tcl; do
    name=${file#tests/cases/layout_variant_}
    variants+=("${name%.tcl}" "$file")
done

# SIDE BY SIDE ON FOUR CORES
# signoff runs three KLayout jobs at once for each variant, so we pin the whole sweep to four
# cores as well as running four variants at a time.
cores=$("$PYTHON_EXE" -c "import os; print(','.join(str(c) for c in sorted(os.sched_getaffinity(0))[:$jobs]))")
mkdir -p "$out"
start=$SECONDS
printf '%s\0' "${variants[@]}" | taskset -c "$cores" xargs -0 -n 2 -P "$jobs" bash -c 'run_variant "$1" "$2"' _
seconds=$((SECONDS - start))

# TABLE
failed=0
printf '%-18s %-8s %-8s %-11s %s\n' variant drc lvs "wide space" area
for ((k = 0; k < ${#variants[@]}; k += 2)); do
    name=${variants[k]}
    if [ -s "$out/$name/result" ]; then
        IFS=$'\t' read -r _ drc lvs wide area _ < "$out/$name/result"
    else
        drc="no result" lvs="no result" wide="no result" area=none
    fi
    printf '%-18s %-8s %-8s %-11s %s\n' "$name" "$drc" "$lvs" "$wide" "$area"
    if [ "$drc" != pass ] || [ "$lvs" != pass ] || [ "$wide" != pass ]; then
        failed=$((failed + 1))
    fi
done
echo "layout sweep: $((${#variants[@]} / 2)) variants, $failed failed, $seconds s on cores $cores"

# REPORT
# A section for reports/tia/sizing.md, written beside the copies and not committed.
{
    echo "## Layout sweep"
    echo
    echo "We drew the committed design and each layout test variant in a copy of the project of its own, and ran signoff's DRC and LVS and layout/wide_space.py on each. The area is the GDS bounding box of the top cell."
    echo
    echo "| variant | what it varies | area, um x um = um² | DRC | LVS | wide space |"
    echo "|---|---|---|---|---|---|"
    for ((k = 0; k < ${#variants[@]}; k += 2)); do
        name=${variants[k]} file=${variants[k + 1]}
        if [ "$name" = committed ]; then
            varies="the committed design, designs/tia/params.tcl of HEAD"
        else
            varies=$(head -n 1 "$file" | sed -e 's/^# Layout test variant: //' -e 's/\.$//')
        fi
        if [ -s "$out/$name/result" ]; then
            IFS=$'\t' read -r _ drc lvs wide area _ < "$out/$name/result"
        else
            drc="no result" lvs="no result" wide="no result" area=none
        fi
        echo "| $name | $varies | $area | $drc | $lvs | $wide |"
    done
    echo
    echo "The sweep took $seconds s on the cores $cores, four variants at a time. Command, from the project's root:"
    echo
    echo '```'
    echo "make layout-sweep"
    echo '```'
    echo
    echo "It ran on commit $(git rev-parse HEAD) with the working tree's layout/ and variants over it. These files of theirs differ from the commit or are new:"
    echo
    echo '```'
    git status --short --untracked-files=all -- layout 'tests/cases/layout_variant_*.tcl'
    echo '```'
} > "$out/REPORT.md"

[ "$failed" -eq 0 ]
