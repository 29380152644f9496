{% extends "cell.sp.j2" %}{% block title %}recovery {{ pin }} to {{ related_pin }} rise, {{ cell }} at {{ corner }}{% endblock %}
