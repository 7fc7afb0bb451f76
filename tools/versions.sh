#!/bin/sh
# kit and tool versions behind a run, as each tool reports itself
set -u
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PDK=${PDK:-sky130A}
status=0

first_line() {
    name=$1
    shift
    if ! command -v "$1" >/dev/null 2>&1; then
        echo "$name: not found"
        status=1
        return
    fi
    line=$("$@" 2>&1 | grep -v '^\s*\**\s*$' | head -n 1)
    if [ -z "$line" ]; then
        echo "$name: printed no version"
        status=1
    else
        echo "$name: $line"
    fi
}

nodeinfo=$PDK_ROOT/$PDK/.config/nodeinfo.json
if [ -f "$nodeinfo" ]; then
    python3 -c "import json, sys
info = json.load(open(sys.argv[1]))
print(f\"$PDK: open_pdks {info['build']['open_pdks']} (commit {info['commit']['open_pdks'][:12]}), sky130_fd_pr {info['primitive']['sky130_fd_pr'][:12]}, sky130_fd_sc_hd {info['stdcells']['sky130_fd_sc_hd'][:12]}\")" "$nodeinfo" || status=1
else
    echo "$PDK: no $nodeinfo"
    status=1
fi

first_line ngspice ngspice --version
first_line xschem xschem --version
first_line magic magic --version
first_line netgen netgen -batch quit
first_line klayout klayout -v
first_line iverilog iverilog -V
first_line yosys yosys -V
first_line openroad openroad -version
first_line signoff signoff --version
exit $status
