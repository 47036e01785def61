# the kit's tech LEF, the site LEF and every cell LEF, read as the block flow will read them
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef lef/zh33_site.lef
foreach lef [lsort [glob lef/zh33_*_*.lef]] {
    read_lef $lef
}
set site ""
foreach lib [[ord::get_db] getLibs] {
    foreach candidate [$lib getSites] {
        if {[$candidate getName] eq "zh33_site"} { set site $candidate }
    }
}
if {$site eq ""} {
    puts "openroad_read: no zh33_site"
    exit 1
}
puts "openroad_read: zh33_site [$site getWidth] x [$site getHeight] dbu"
exit 0
