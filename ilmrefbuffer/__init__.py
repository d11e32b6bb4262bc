"""Production trim, measurements and model of the ilmrefbuffer gamma reference buffer."""
