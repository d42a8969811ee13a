# Made-up sign-off run

gc2t/ is a sign-off run of gc2t made up for the tests of the bench report. No simulation produced it. Its logs follow the order and format that the benches print, with figures chosen so that the picks of the report fall on different samples and corners. The logs are named run.log.txt, because git ignores *.log, and the tests rename them to run.log in their copy.
