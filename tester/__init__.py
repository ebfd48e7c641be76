"""ESPRA production tester procedure (test mode: loop gain and comparator thresholds).

The procedure lives in tester.espra_tester (importable, and a CLI through
``python3 -m tester.espra_tester``).  This package file imports nothing, so that
running the module as a script does not load it twice.
"""
