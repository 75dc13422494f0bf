# Loss of lock held after a write

The reference watchdog runs on fdiv and keeps its own flag, which lol and lock first used directly. After fref
stopped for 1 us and restarted, a write cleared the fref-side lol register at once, but lol stayed high two
cycles later and failed the reference-stop case. The watchdog flag clears only once the cleared armed bit has
crossed into the fdiv domain, two or three fdiv cycles after the write. The watchdog flag now reaches lol and
lock only through the fref-side armed bit, which falls on the write itself.
