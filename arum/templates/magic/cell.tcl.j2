if {[catch {
drc off
snap internal
addpath {{ mag_dir }}
{% for path in paths %}
addpath {{ path }}
{% endfor %}
cellname create {{ cell_name }}
load {{ cell_name }}
{% for placement in placements %}
box values {{ placement.x }} {{ placement.y }} {{ placement.x }} {{ placement.y }}
getcell {{ placement.cell }} child 0 0
identify {{ placement.instance }}
{% endfor %}
{% for shape in shapes %}
box values {{ shape.rect.values() }}
paint {{ shape.layer }}
{% endfor %}
{% for label in labels %}
box values {{ label.rect.values() }}
label {{ label.name }} c {{ label.layer }}
port make {{ label.port }}
{% endfor %}
select top cell
property FIXED_BBOX "{{ bbox.values() }}"
gds write {{ gds }}
cd {{ mag_dir }}
save {{ cell_name }}
} problem]} {
    puts "arum error: $problem"
} else {
    puts "arum done"
}
quit -noprompt
