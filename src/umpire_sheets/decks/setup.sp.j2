{% extends "cell.sp.j2" %}{% block title %}setup {{ pin }} to {{ related_pin }} {{ level }}, {{ cell }} at {{ corner }}{% endblock %}
