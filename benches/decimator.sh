#!/bin/bash
# ---------------------------------------------------------------------------
# decimator.sh : sinc3 decimator benches in Icarus
# ---------------------------------------------------------------------------
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/decimator}
mkdir -p "$out"

rtl=$root/rtl/figlin_sinc3.sv
model=$root/model/figlin_model.sv
params=$root/model/figlin_params_tt.txt
model_args=(+params="$params" +seed=1 +noise=1)

status=0

fail() {
    echo "decimator: $*" >&2
    status=1
}

# ---------------------------------------------------------------------------
# Compile and run one bench, then echo its figure
# ---------------------------------------------------------------------------
# bench NAME FIGURE SOURCES... [-- PLUSARGS...]
bench() {
    local name=$1 figure=$2
    shift 2
    local sources=() plusargs=()
    while (($#)) && [[ $1 != -- ]]; do
        sources+=("$1")
        shift
    done
    (($#)) && shift
    plusargs=("$@")

    local file
    for file in "${sources[@]}"; do
        [[ -f $file ]] || { fail "$name: missing $file"; return; }
    done

    # The RTL has no timescale of its own. It is listed last, so it takes the
    # bench's or the model's, and the warning about that is turned off.
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" "${sources[@]}" > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log" >&2
        fail "$name: compile failed"
        return
    fi
    sed 's/^/iverilog: /' "$out/$name.compile.log" >&2

    if ! (cd "$out" && vvp -n "$name.vvp" "${plusargs[@]}") > "$out/$name.log" 2>&1; then
        tail -n 20 "$out/$name.log" >&2
        fail "$name: simulation failed"
        return
    fi

    local lines
    lines=$(grep -E "^$figure = [0-9]+\$" "$out/$name.log")
    if [[ $(grep -c . <<< "$lines") != 1 ]]; then
        tail -n 20 "$out/$name.log" >&2
        fail "$name: expected one '$figure = N' line"
        return
    fi
    grep -E '^(FAIL|UNKNOWN) ' "$out/$name.log" >&2
    echo "$lines"
}

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
if [[ -f $params ]]; then
    bench figlin_sinc3_tb failures \
        "$root/tb/figlin_sinc3_tb.sv" "$model" "$rtl" -- "${model_args[@]}"
    grep -E '^words_checked = ' "$out/figlin_sinc3_tb.log" 2>/dev/null
else
    fail "figlin_sinc3_tb: missing $params"
fi

bench figlin_sinc3_reset_tb unknown_outputs \
    "$root/tb/figlin_sinc3_reset_tb.sv" "$rtl"
grep -E '^output_checks = ' "$out/figlin_sinc3_reset_tb.log" 2>/dev/null

exit $status
