Corner crossings
================

.. crossings table begins
.. crossings table ends
