# Read each Liberty file of SPARE_LIBERTY
foreach path [split $env(SPARE_LIBERTY) ":"] {
    puts "reading $path"
    read_liberty $path
}
puts "read [llength [get_libs *]] libraries"
