# ============================================================================
# scripts/corner_lib.sh   Model lines of a SKY130 corner, for the scripts
# ============================================================================
# Sourced by the scripts that run figlio_ldo outside CI. corner_lib prints the
# ngspice includes of a process corner (tt, ss, ff, sf, fs) with the kit's
# resistors and capacitors at one corner: high, low, or nom (the typical
# ones, as signoff takes for tt).
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined

# the nine corners of the specification: name, process, passives, temperature
nine_corners="tt:tt:nom:27 ss_cold:ss:high:-40 ss_hot:ss:high:125 ff_cold:ff:low:-40 ff_hot:ff:low:125
              sf_cold:sf:nom:-40 sf_hot:sf:nom:125 fs_cold:fs:nom:-40 fs_hot:fs:nom:125"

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
