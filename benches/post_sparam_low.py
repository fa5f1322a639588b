from post_sparam import read, report, s21_24g

low = read("sparam.raw")
report(*low)
print(f"s21_step_db = {s21_24g(*read('sparam_high.raw')) - s21_24g(*low):.3f}")
