{% extends "cell.sp.j2" %}{% block title %}delay {{ related_pin }} to {{ pin }}, {{ cell }} at {{ corner }}{% endblock %}
