from string import Template


class TclTemplate(Template):
    delimiter = "@"          # Tcl already owns $
