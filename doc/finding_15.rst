Finding 15 of the design review
===============================

This row belongs in the table of *Design review findings*.

.. list-table::
   :header-rows: 1
   :widths: 3 17 30 6 26 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - A lock file in ``build/run/`` stops sharding and outlives a killed run.
     - Two shards run as two processes in one folder, and the second would stop at the first one's lock. After ``kill -9`` the lock file still names a dead process and blocks the next run.
     - medium
     - Each process works in its own run folder ``build/run/P/``, named by its process id, which holds its library copies (``worker-N-K/``), their logs and the version check's copy. The process holds an flock on ``build/run/P/lock`` for its whole life, and the kernel drops the lock when the process ends, however it ends. At start every run removes the folders whose lock nobody holds, the older ``build/run/worker-N-K/`` layout included, and leaves alone the folders of runs that are still alive. Two runs in one project therefore share only ``build/cache/``, whose entries are written beside and renamed, and whose deck text is hashed against the key on every read.
     - ``tests/run_folder.rs``. ``killed_run_leaves_nothing_that_stops_a_restart`` kills a process holding a run folder and a libngspice copy with SIGKILL, finds its lock free at once, and sees the next start remove its folder. ``two_runs_side_by_side_keep_their_own_folders`` runs two such processes on one ``build/run/``, and ``the_command_line_runs_in_its_own_folder`` runs ``anvil-window hash`` beside a live one. Two ``--shard`` runs merged byte for byte wait for sharding (pending).
