from string import Template

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"     # a decimal or exponent number in a report


class TclTemplate(Template):
    delimiter = "@"          # Tcl already owns $
