# Two layout runs at once deleted each other's PCell modules

A clean-clone CI run ended SIGNOFF FAIL because the build of the fault base_feeds_swapped failed: `layout/core.py` stopped while importing the kit's PCell library with "No such file or directory: '/tmp/via_stack_code_pre.py'". The faults base_feeds_swapped and base_feeds_swapped_model both rebuild the core (`make extract`) and ran at the same time.

Cause: the kit's PCell library preprocesses some of its modules into fixed file names in the temp folder, imports them and deletes them. Two runs at once delete each other's files. The two runs before had passed by their timing alone.

Fix: `layout/kit.py` loads the library with the temp folder pointed at a folder of its own, removed after the import. Three runs of `layout/core.py` started together all finished and wrote the same layout (KLayout's LayoutDiff finds none, the GDS bytes differ only in their time stamps).
