read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set files [split [string trim $::env(LEF_FILES)]]
if {[llength $files] == 0} {
    puts "read_lef: no LEF file given"
    exit 1
}
foreach path $files {
    if {![file exists $path]} {
        puts "read_lef: there is no file $path"
        exit 1
    }
    if {[catch {read_lef $path} message]} {
        puts "read_lef: $path: $message"
        exit 1
    }
}
set cells 0
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        puts "read_lef: [$master getName] [expr {[$master getWidth] / 1000.0}] by [expr {[$master getHeight] / 1000.0}] um, [llength [$master getMTerms]] pins"
        incr cells
    }
}
if {$cells != [llength $files]} {
    puts "read_lef: $cells cells from [llength $files] files"
    exit 1
}
exit 0
