#!/bin/sh
# Faults in the sweep deck or its reader act only through the tables, so the copy reruns the CI sample of the sweep and the fit.
set -e
bin/olpadpath sweep -devices "sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos" -corner tt -workers 2
bin/olpadpath fit -devices all -corner tt -out fits
