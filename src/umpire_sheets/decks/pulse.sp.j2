{% extends "cell.sp.j2" %}{% block title %}min pulse width of {{ pin }} {{ level }}, {{ cell }} at {{ corner }}{% endblock %}
