if {[catch {
drc off
snap internal
{% for device in devices %}
set name [magic::gencell_makecell {{ device.generator() }} {{ device.parameters() }}]
load $name
save {{ mag_dir }}/$name
puts "arum device {{ loop.index0 }} $name"
{% endfor %}
} problem]} {
    puts "arum error: $problem"
} else {
    puts "arum done"
}
quit -noprompt
