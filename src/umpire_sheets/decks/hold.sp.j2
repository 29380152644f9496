{% extends "cell.sp.j2" %}{% block title %}hold {{ pin }} to {{ related_pin }} {{ level }}, {{ cell }} at {{ corner }}{% endblock %}
