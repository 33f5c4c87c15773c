# xschem set-up for the Urtide leaf cells: the kit's own set-up, then this folder,
# so that a leaf may place another leaf's symbol (cp places cp_amp).
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
