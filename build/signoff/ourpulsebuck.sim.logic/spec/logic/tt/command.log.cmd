cd /work/main && bash -e -o pipefail -c 'tclsh benches/logic.tcl'
