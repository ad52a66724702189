# deliberate test bug: the planted li.3 case is deleted from a copy of the agreement script, so li.3 has no case
/^    ("li\.3", "spacing", "li1"),$/d
