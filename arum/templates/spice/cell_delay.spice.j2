* arum cell delay {{ title }}, {{ kit.name }} {{ corner }} {{ temp }} C, {{ candidates|length }} cells into {{ library }}__and2b_1 A_N
{{ models }}
.include {{ stdcells }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
{% for item in candidates %}

* {{ item.index }}: {{ item.key }}, {{ item.edge }} from {{ item.start }} V to {{ item.end }} V
vin{{ item.index }} vin{{ item.index }} 0 pwl(0 {{ item.start }} {{ hold }} {{ item.start }} {{ hold_end }} {{ item.end }} {{ stop }} {{ item.end }})
{% for line in item.devices %}
{{ line }}
{% endfor %}
xg{{ item.index }} t{{ item.index }} vdd 0 0 vdd vdd x{{ item.index }} {{ library }}__and2b_1
cl{{ item.index }} t{{ item.index }} 0 {{ load }}
{% endfor %}

.control
tran {{ step }} {{ stop }} 0 {{ max_step }}

* meas runs only where t crosses, because a failed meas voids the deck
{% for item in candidates %}
{% set i = item.index %}
{% set before, after, extreme = ("lt", "ge", "vecmax") if item.edge == "rise" else ("gt", "le", "vecmin") %}
let first_{{ i }} = v(t{{ i }})[0]
let reach_{{ i }} = {{ extreme }}(v(t{{ i }}))
let cross_{{ i }} = (first_{{ i }} {{ before }} {{ half }}) & (reach_{{ i }} {{ after }} {{ half }})
print first_{{ i }}
print reach_{{ i }}
print cross_{{ i }}
if cross_{{ i }}
meas tran delay_{{ i }} trig at={{ middle }} targ v(t{{ i }}) val={{ half }} {{ item.edge }}=1
end
{% endfor %}
.endc
.end
