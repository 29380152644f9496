{% extends "cell.sp.j2" %}{% block title %}removal {{ pin }} to {{ related_pin }} rise, {{ cell }} at {{ corner }}{% endblock %}
