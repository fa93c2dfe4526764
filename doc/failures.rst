.. ==============================================================================
.. failures.rst  design failures met on pa26, with cause and fix
.. ==============================================================================

Design failures
===============

Each failure met while building pa26 is kept here with its cause and its fix.
Figures name the bench and corner that produced them.

