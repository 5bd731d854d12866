{{ header }}
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for comment, members in cell.sections() %}

* {{ comment }}
{% for item in members %}
{{ line(item) }}
{% endfor %}
{% endfor %}
{{ wiring }}
.ends {{ cell.name }}
