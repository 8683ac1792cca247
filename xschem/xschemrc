source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# the project's own symbols (qmixer.sym) and schematics
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
