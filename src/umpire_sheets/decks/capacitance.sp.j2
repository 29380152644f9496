{% extends "cell.sp.j2" %}{% block title %}pin capacitance of {{ pin }}, {{ cell }} at {{ corner }}{% endblock %}
