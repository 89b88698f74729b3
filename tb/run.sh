# Sequencer bench and reset test in Icarus
# Run from the project's root: sh tb/run.sh. Writes into $SIGNOFF_DIR, or build/tb.
# Prints both logs; exits non-zero if a compile or a run fails, or a figure line is missing.

out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out" || exit 1
status=0

run() {
    top=$1
    figure=$2
    shift 2
    rm -f "$out/$top.vvp" "$out/$top.log"
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$top.vvp" -s "$top" "$@"; then
        echo "$top did not compile"
        status=1
        return
    fi
    vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1
    code=$?
    cat "$out/$top.log"
    if [ $code -ne 0 ]; then
        echo "$top: vvp exited with $code"
        status=1
    fi
    # a run that ends early never prints its figure
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$top.log")" != 1 ]; then
        echo "$top did not print one line '$figure = N'"
        status=1
    fi
}

run tb_seq failures tb/tb_seq.sv rtl/test_seq.sv model/charger.sv
run tb_seq_reset reset_unknown tb/tb_seq_reset.sv rtl/test_seq.sv
exit $status
