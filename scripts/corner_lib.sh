# ============================================================================
# scripts/corner_lib.sh   Model lines of a SKY130 corner, for the scripts
# ============================================================================
# Sourced by the scripts that run figlio_ldo outside CI. corner_lib prints the
# ngspice includes of a process corner (tt, ss, ff, sf, fs) with the kit's
# resistors and capacitors at one corner: high, low, or nom (the typical
# ones, as signoff takes for tt).
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined

corner_lib() {   # process, res/cap (high, low or nom)
    local rescap="res_$2__cap_$2"
    [ "$2" = nom ] && rescap=res_typical__cap_typical
    cat <<LIB
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$1.spice
.include $kit/continuous/parameters_res_$2.spice
.include $kit/continuous/parameters_cap_$2.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$1.spice
.include $kit/corners/$1/specialized_cells.spice
.include $kit/rescap/$rescap.spice
.include $kit/rescap/${rescap}__lin.spice
LIB
}
