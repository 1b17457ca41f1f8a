#!/bin/sh
# ============================================================================
# mutants.sh
# Sequencer testbench against planted bugs, from the project root
# ============================================================================
set -eu

for need in rtl/rx_sequencer.sv benches/seq/run.sh tests/faults/pre_drv_early.patch; do
    if [ ! -f "$need" ]; then
        echo "mutants.sh: $need is missing" >&2
        exit 1
    fi
done

scratch=$(mktemp -d "${TMPDIR:-/tmp}/seq_test.XXXXXX")
trap 'rm -rf "$scratch"' EXIT
misses=0

# ---------------------------------------------------------------- one case
# expect is pass (both figures 0), failures or unknown (that figure above 0)
# or error (run.sh exits non-zero). A patch of "-" leaves the copy as it is,
# and "missing" deletes the RTL.
run_case() {
    name=$1 patch=$2 expect=$3
    copy="$scratch/$name"
    mkdir -p "$copy/benches" "$copy/tests"
    cp -R rtl "$copy/"
    cp -R benches/seq "$copy/benches/"
    cp -R tests/faults tests/cases "$copy/tests/"

    case $patch in
        -)       ;;
        missing) rm "$copy/rtl/rx_sequencer.sv" ;;
        *)       (cd "$copy" && patch -s -p1 <"$patch") ;;
    esac

    status=0
    (cd "$copy" && sh benches/seq/run.sh) >"$scratch/$name.log" 2>&1 || status=$?
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$scratch/$name.log")
    unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$scratch/$name.log")

    case $expect in
        error)    [ "$status" -ne 0 ] ;;
        pass)     [ "$status" -eq 0 ] && [ "$failures" = 0 ] && [ "$unknown" = 0 ] ;;
        failures) [ "$status" -eq 0 ] && [ -n "$failures" ] && [ "$failures" -gt 0 ] ;;
        unknown)  [ "$status" -eq 0 ] && [ -n "$unknown" ] && [ "$unknown" -gt 0 ] ;;
    esac && result=ok || result=MISS

    printf '%-20s %-9s %-5s exit %s, failures %s, unknown outputs %s\n' \
        "$name" "$expect" "$result" "$status" "${failures:-none}" "${unknown:-none}"
}

# every case runs in its own copy, so they run side by side
names=""
check() {
    names="$names $1"
    run_case "$@" >"$scratch/$1.line" 2>&1 &
}

# ---------------------------------------------------------------- cases
check product           -                                       pass
check pre_drv_early     tests/faults/pre_drv_early.patch        failures
check sleep_half        tests/cases/seq/sleep_half.patch        failures
check en_late           tests/cases/seq/en_late.patch           failures
check connect_inverted  tests/cases/seq/connect_inverted.patch  failures
check reset_one_stage   tests/cases/seq/reset_one_stage.patch   failures
check rx_en_one_stage   tests/cases/seq/rx_en_one_stage.patch   failures
check ready_delayed     tests/cases/seq/ready_delayed.patch     failures
check ready_unreset     tests/cases/seq/ready_unreset.patch     unknown
check missing_rtl       missing                                 error
check no_endmodule      tests/cases/seq/no_endmodule.patch      error
check no_unknown_figure tests/cases/seq/no_unknown_figure.patch error
check short_time_limit  tests/cases/seq/short_time_limit.patch  error
wait

# ---------------------------------------------------------------- results
# A missed case is listed and stays in; it does not fail the run.
for name in $names; do
    if [ ! -s "$scratch/$name.line" ]; then
        echo "mutants.sh: case $name gave no result" >&2
        exit 1
    fi
    cat "$scratch/$name.line"
    if grep -q " MISS " "$scratch/$name.line"; then
        misses=$((misses + 1))
    fi
done
echo "mutants.sh: $misses missed"
